fs_ota block bench: headroom of the input pair and tail, open-loop gain

.param iload=1m

* SUPPLY AND REFERENCE
Vin vin 0 {vdd}
Vref vref_source 0 dc 1.0 ac 0.5 180
Rref vref_source vref 10k
Cref vref 0 1p
Vdisable disable_source 0 0
Rdisable disable_source disable 1k

* NBIAS
Ibias 0 nbias 100n
Rbias nbias 0 1G
Cbias nbias 0 0.5p
XMNDIODE nbias nbias 0 0 sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

XDUT vin 0 vref vfb nbias disable gate copy fs_ota

* NEXT STAGES
XMI0 copy copy 0 0 sg13_hv_nmos w=3u l=6u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u
Xpass vin gate vout vout fs_pass
Xdiv vout tap 0 fs_divider
Iload vout 0 {iload}

* DC LOOP
* The divider tap reaches vfb through 1 GOhm and the AC input through 1 F, so the loop
* sets the operating point and is open at the 1 mHz of the gain run.
Rloop tap vfb 1g
Vfb_ac fb_ac 0 dc 0 ac 0.5
Cloop fb_ac vfb 1

* REPLICAS
* Each replica has the size of its device in XDUT and copies its terminal voltages, so
* its operating point is read without a device probe inside the cell.
Egate_side_d gate_side_d 0 gate 0 1
Egate_side_s gate_side_s 0 xdut.tail 0 1
XRGATE_SIDE gate_side_d vref gate_side_s 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u mm_ok=0
Ediode_side_d diode_side_d 0 xdut.mir 0 1
Ediode_side_s diode_side_s 0 xdut.tail 0 1
XRDIODE_SIDE diode_side_d vfb diode_side_s 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u mm_ok=0
Etail_d tail_d 0 xdut.tail 0 1
XRTAIL tail_d nbias 0 0 sg13_hv_nmos w=40u l=2u ng=40 as=7.9p ad=7.6p ps=57.8u pd=55.2u mm_ok=0

.control
op
let vout_v = v(vout)
* The figures belong to the regulator's operating point, so a run that does not regulate
* is stopped.
if abs(vout_v - 1.2) gt 0.036
  echo "error: VOUT is $&vout_v V at the operating point, not regulated"
  quit 1
end
let gate_v = v(gate)
let tail_v = v(xdut.tail)
let mir_v = v(xdut.mir)
let headroom_gate_side_mv = 1e3 * (@n.xrgate_side.nsg13_hv_nmos[vds] - @n.xrgate_side.nsg13_hv_nmos[vdss])
let headroom_diode_side_mv = 1e3 * (@n.xrdiode_side.nsg13_hv_nmos[vds] - @n.xrdiode_side.nsg13_hv_nmos[vdss])
let headroom_tail_mv = 1e3 * (@n.xrtail.nsg13_hv_nmos[vds] - @n.xrtail.nsg13_hv_nmos[vdss])
echo "vout_v = $&vout_v"
echo "gate_v = $&gate_v"
echo "tail_v = $&tail_v"
echo "mir_v = $&mir_v"
echo "headroom_gate_side_mv = $&headroom_gate_side_mv"
echo "headroom_diode_side_mv = $&headroom_diode_side_mv"
echo "headroom_tail_mv = $&headroom_tail_mv"

ac lin 1 1m 1m
let gain_db = db(v(gate) / (v(vfb) - v(vref)))
echo "gain_db = $&gain_db"
.endc

.end
