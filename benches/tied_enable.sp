funnel-sink start-up with en tied to vin, VIN ramped and the bias late
.include cells/funnel_sink.spice

* SUPPLY AND REFERENCES
* The reference comes up at 30 us and the bias current at 50 us, long after VIN.
Vin vin 0 pwl(0 0 10u {vdd})
Vref vref_source 0 pwl(0 0 30u 0 31u 1.0)
Rref vref_source vref 10k
Cref vref 0 1p
Ibias 0 bias_sense pwl(0 0 50u 0 51u 100n)
Vbias_sense bias_sense ibias 0
Rbias ibias 0 1G
Cbias ibias 0 0.5p
Ren vin en 1k

* REGULATOR
Xdut vin 0 vout vref ibias en funnel_sink

* LOAD
Vload vout load 0
Rload load 0 120k

* SOLVER
* With the sparse solver the disabled operating point of two seeds in sixteen at ss_cold,
* VIN 3.3 V went to NaN in gmin stepping, source stepping and the transient fallback, and
* KLU finds it.
.options klu

.save v(vin) v(vout) v(xdut.gate) v(xdut.disable) i(vbias_sense)

.control
tran 100n 200u
write tied_enable.raw
.endc
.end
