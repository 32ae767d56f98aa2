funnel-sink release to no load from 1 mA and from 10 mA, and the step up from no load
.include cells/funnel_sink.spice

* SUPPLY AND REFERENCES
Vin vin 0 {vdd}
Vref vref_source 0 1.0
Rref vref_source vref 10k
Cref vref 0 1p
Ibias 0 ibias 100n
Rbias ibias 0 1G
Cbias ibias 0 0.5p
Ven en_source 0 pwl(0 0 1u 0 1.1u {vdd})
Ren en_source en 1k

* REGULATOR
Xreg vin 0 vout vref ibias en funnel_sink

* LOAD
* 1 mA ramps in at 100 us, after the slowest start-up, and is released at 150 us. After 100 us at no load the load
* steps up to 10 mA, which is released at 282 us, and 100 us at no load follow. Every edge
* takes 1 us. With no minimum load, only the pass-current floor holds the pass device's
* current after each release.
Vload vout load 0
Iload load 0 pwl(0 0 100u 0 101u 1m 150u 1m 151u 0 251u 0 252u 10m 282u 10m 283u 0)

.save v(vout) i(vload)

* A 20 ns maximum step keeps 1000 samples in each 20 us window at no load, where a
* relaxation cycle of the unloaded loop would show.
.control
tran 10n 383u 0 20n
write release_zero.raw
.endc
.end
