funnel-sink load step 10 uA to 10 mA and back with 1 us edges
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
* The leaf blocks are wired as in cells/funnel_sink.spice, with a 0 V source in fs_trte's
* vout pin, which carries MN's drain alone, because an extracted fs_trte keeps no device
* names to probe. A second 0 V source carries the sense finger's current into fs_limit.
Xbias vin 0 ibias en enable disable nbias pbias fs_bias
Xsoft vref 0 disable vref_soft vout vin nbias fs_softstart
Xota vin 0 vref_soft vfb nbias disable gate trte_in fs_ota
Xtrte vin 0 sink gate trte_in nbias pbias disable mng fs_trte
Vmn vout sink 0
Xcomp vout gate trte_in 0 fs_comp
Xpass vin gate vout sense_pass fs_pass
Vsense sense_pass sense 0
Xlimit vin 0 vout gate sense nbias pbias disable tap fs_limit
Xfloor vin 0 floor tap mng nbias pbias disable fs_floor
Vfloor vout floor 0
Xdiv vout vfb 0 fs_divider
Xcout vout 0 fs_cout

* LOAD
* The light load ramps in after start-up, because a current source on an unpowered output would pull it below ground.
Vload vout load 0
Iload load 0 pwl(0 0 10u 0 11u 10u 130u 10u 131u 10m 151u 10m 152u 10u)

.save v(vout) i(vload) v(gate) v(trte_in) v(xtrte.hi) v(xtrte.lo)
.save i(vmn) i(vsense)

* STEP CONTROL
* The maximum step is 100 ns with a tight truncation tolerance, which still takes steps of a
* few ns through the edges and recoveries. At tt the figures stay within 0.005 us and 0.03 mV
* of a 10 ns maximum step, in half the time or less.
.options trtol=1

.control
tran 10n 180u 0 100n
write step.raw
.endc
.end
