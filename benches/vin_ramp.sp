funnel-sink start-up with en tied to vin and VIN ramped, reference and bias present
.include cells/funnel_sink.spice

* SUPPLY AND REFERENCES
Vin vin 0 pwl(0 0 {ramp} {vdd})
Vref vref_source 0 1.0
Rref vref_source vref 10k
Cref vref 0 1p
Ibias 0 ibias 100n
Rbias ibias 0 1G
Cbias ibias 0 0.5p
Ren vin en 1k

* REGULATOR
Xdut vin 0 vout vref ibias en funnel_sink

* LOAD
Vload vout load 0
Rload load 0 1.2k

* The record runs 100 us past the ramp, and its step grows with the ramp, so a 1 ms ramp
* does not take a thousand times the steps of a 10 us one.
.tran {max(ramp / 1000, 100n)} {ramp + 100u}
.save v(vin) v(vout) v(xdut.gate)

.control
run
let peak = vecmax(v(vout))
let final = v(vout)[length(time) - 1]
echo "ramp_peak_v = $&peak"
echo "ramp_final_v = $&final"
.endc
.end
