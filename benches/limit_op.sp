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

* LOAD
Vload vout load 0
Rload load 0 1

.control
op
let one_ohm_ma = i(vload) * 1e3
let one_ohm_mv = v(vout) * 1e3
* A current read from an output that is not in limit would be the wrong figure, so the run
* stops unless VOUT has collapsed into the load.
if one_ohm_mv gt 100
  echo "error: VOUT is $&one_ohm_mv mV into 1 Ohm, not in limit"
  quit 1
end
echo "one_ohm_ma = $&one_ohm_ma"
echo "one_ohm_mv = $&one_ohm_mv"

alter rload = 0.1
op
let short_ma = i(vload) * 1e3
echo "short_ma = $&short_ma"
.endc
.end
