funnel-sink loop gain by Tian's method, broken between vout and the divider top
* The leaf blocks are wired as in cells/funnel_sink.spice, with the probe between vout
* and the divider. One probe there cuts the global loop and leaves the local loops
* through fs_comp closed.

* SUPPLY AND REFERENCES
Vin vin 0 {vdd}
Vref vref_source 0 1.0
Rref vref_source vref 10k
Cref vref 0 1p
Ibias 0 ibias 100n
Rbias ibias 0 1G
Cbias ibias 0 0.5p
Ren vin en 1k

* REGULATOR
Xbias vin 0 ibias en enable disable nbias pbias fs_bias
Xsoft vref 0 disable vref_soft vout vin nbias fs_softstart
Xota vin 0 vref_soft vfb nbias disable gate trte_in fs_ota
Xtrte vin 0 vout gate trte_in nbias pbias disable mng fs_trte
Xcomp vout gate trte_in 0 fs_comp
Xpass vin gate pass_out sense fs_pass
Vpass pass_out vout 0
Xlimit vin 0 vout gate sense nbias pbias disable tap fs_limit
Xfloor vin 0 vout tap mng nbias pbias disable fs_floor
Xdiv x vfb 0 fs_divider
Xcout vout 0 fs_cout
Iload vout 0 {iload}

* CONVERGENCE
* At ss_cold, VIN 1.6 V and 10 mA the operating point failed (gmin and source stepping) with
* fs_limit's pull-up in place, although a DC sweep of the load reaches the same point. With
* the pass-current floor the sparse solver's pivots gave NaN on the floor's nA nodes at no
* load. With KLU every shunt from 100 GOhm to 1 TOhm still missed four to eight of the 56
* points of the rows, a different few for each value, and some points converged on false
* solutions (VOUT 0.6 to 0.95 V, or below ground with the substrate diodes on vout carrying
* part of the load), which the check on VOUT below rejects. 300 GOhm missed the fewest of
* the specification's points. The shunt is far above any node's impedance in the band of
* the loop.
.options rshunt=3e11
.options klu

* PROBE
vprobe x vout dc 0 ac 1
iprobe 0 x dc 0 ac 0

.control
op
let vout_op = v(vout)
echo "vout_op = $&vout_op"
let pass_ua = i(vpass) * 1e6
echo "pass_ua = $&pass_ua"
* A failed operating point would give a rejection or margin of the wrong circuit, so the
* run stops unless VOUT regulates.
if abs(vout_op - 1.2) gt 0.1
  echo "error: VOUT is $&vout_op V at the operating point, not regulated"
  quit 1
end
ac dec 50 10 1g
write loop_v.raw v(x) i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 50 10 1g
write loop_i.raw v(x) i(vprobe)
.endc
.end
