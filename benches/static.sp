funnel-sink start-up from enable and static operating point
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
* The leaf blocks are wired as in cells/funnel_sink.spice, with a 0 V source in fs_trte's
* vout pin, which carries MN's drain alone, because an extracted fs_trte keeps no device
* names to probe.
Xbias vin 0 ibias en enable disable nbias pbias fs_bias
Xsoft vref 0 disable vref_soft vout vin nbias fs_softstart
Xota vin 0 vref_soft vfb nbias disable gate trte_in fs_ota
Xtrte vin 0 sink gate trte_in nbias pbias disable mng fs_trte
Vmn vout sink 0
Xcomp vout gate trte_in 0 fs_comp
Xpass vin gate vout sense fs_pass
Xlimit vin 0 vout gate sense nbias pbias disable tap fs_limit
Xfloor vin 0 floor tap mng nbias pbias disable fs_floor
Vfloor vout floor 0
Xdiv vout vfb 0 fs_divider
Xcout vout 0 fs_cout

* LOAD
Vload vout load 0
Rload load 0 {1.2/iload}

* SOLVER
* With the sparse solver the disabled operating point of two seeds in sixteen at ss_cold,
* VIN 3.3 V went to NaN in gmin stepping, source stepping and the transient fallback, and
* KLU finds it.
.options klu

.save v(vout) v(en) i(vin) i(vload)
.save i(vmn) i(vfloor)

* STEP CONTROL
* A 1 us maximum step lets the settled stretches go faster, and the truncation error still
* sets the steps through start-up. At ss_cold, VIN 3.3 V, 10 uA and seed 1 the figures stay
* within 0.04 us and 0.03 mV of a 100 ns maximum step.
.control
tran 100n 300u 0 1u
write static.raw
.endc
.end
