funnel-sink supply rejection from 10 Hz to 1 MHz
.include cells/funnel_sink.spice

* SUPPLY AND REFERENCES
Vin vin 0 dc {vdd} ac 1
Vref vref_source 0 1.0
Rref vref_source vref 10k
Cref vref 0 1p
Ibias 0 ibias 100n
Rbias ibias 0 1G
Cbias ibias 0 0.5p
Ren vin en 1k

* REGULATOR
Xdut vin 0 vout vref ibias en funnel_sink
Iload vout 0 {iload}

.control
op
let vout_op = v(vout)
echo "vout_op = $&vout_op"
* A failed operating point would give a rejection or margin of the wrong circuit, so the
* run stops unless VOUT regulates.
if abs(vout_op - 1.2) gt 0.1
  echo "error: VOUT is $&vout_op V at the operating point, not regulated"
  quit 1
end
ac dec 10 10 10meg
meas ac gain_dc find vdb(vout) at=10
meas ac gain_1k find vdb(vout) at=1k
meas ac gain_10k find vdb(vout) at=10k
meas ac gain_100k find vdb(vout) at=100k
meas ac gain_1meg find vdb(vout) at=1meg
let psrr_db = -gain_dc
let psrr_1k_db = -gain_1k
let psrr_10k_db = -gain_10k
let psrr_100k_db = -gain_100k
let psrr_1meg_db = -gain_1meg
echo "psrr_db = $&psrr_db"
echo "psrr_1k_db = $&psrr_1k_db"
echo "psrr_10k_db = $&psrr_10k_db"
echo "psrr_100k_db = $&psrr_100k_db"
echo "psrr_1meg_db = $&psrr_1meg_db"
write psrr.raw vdb(vout)
.endc
.end
