funnel-sink operating point in limit, into 1 Ohm and 0.1 Ohm
.include cells/funnel_sink.spice

* SUPPLY AND REFERENCES
Vin vin 0 {vdd}
Vref vref_source 0 1.0
Rref vref_source vref 10k
Ibias 0 ibias 100n
Rbias ibias 0 1G
Ren vin en 1k

* REGULATOR
Xdut vin 0 vout vref ibias en funnel_sink

* CONVERGENCE
* At VIN 3.3 V, tt and ss_cold, a tenth of the mismatch seeds lost the operating point
* into 1 Ohm (transient fallback, 'timestep too small'). A 1 TOhm shunt on every node
* lets Newton iteration converge and moves the current by under 0.01 mA.
.options rshunt=1e12

* LOAD
Vload vout load 0
Rload load 0 1

.control
op
let one_ohm_ma = i(vload) * 1e3
let one_ohm_mv = v(vout) * 1e3
echo "one_ohm_ma = $&one_ohm_ma"
echo "one_ohm_mv = $&one_ohm_mv"

alter rload = 0.1
op
let short_ma = i(vload) * 1e3
echo "short_ma = $&short_ma"
.endc
.end
