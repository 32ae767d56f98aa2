funnel-sink current limit, output current against load resistance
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
* The sweep runs from light load into the limit, so each point starts from a regulated
* neighbour. The 10 uA source stays on as the remaining load.
Vload vout load 0
Rload load 0 120
Irest vout 0 10u

* SOLVER
* With the sparse solver the disabled operating point of two seeds in sixteen at ss_cold,
* VIN 3.3 V went to NaN in gmin stepping, source stepping and the transient fallback, and
* KLU finds it.
.options klu

.save v(vout) i(vload)

.control
dc rload 120 30 -0.25
write limit.raw
.endc
.end
