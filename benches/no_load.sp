funnel-sink start-up from enable with no load beyond the divider
.include cells/funnel_sink.spice

* SUPPLY AND REFERENCES
Vin vin 0 {vdd}
Vref vref_source 0 1.0
Rref vref_source vref 10k
Cref vref 0 1p
Ibias 0 ibias 100n
Rbias ibias 0 1G
Cbias ibias 0 0.5p
Ven en_source 0 pwl(0 0 5u 0 5.1u {vdd})
Ren en_source en 1k

* REGULATOR
Xdut vin 0 vout vref ibias en funnel_sink

* SOLVER
* With the sparse solver the disabled operating point of two seeds in sixteen at ss_cold,
* VIN 3.3 V went to NaN in gmin stepping, source stepping and the transient fallback, and
* KLU finds it.
.options klu

.save v(vout) v(en) i(vin)

.control
tran 100n 200u 0 100n
write no_load.raw
.endc
.end
