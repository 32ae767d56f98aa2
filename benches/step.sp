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
Xdut vin 0 vout vref ibias en funnel_sink

* LOAD
* The light load ramps in after start-up, because a current source on an unpowered output would pull it below ground.
Vload vout load 0
Iload load 0 pwl(0 0 10u 0 11u 10u 80u 10u 81u 10m 101u 10m 102u 10u)

.save v(vout) i(vload) v(xdut.gate) v(xdut.trte_in) v(xdut.xtrte.hi) v(xdut.xtrte.lo)
.save @n.xdut.xtrte.xmn.nsg13_hv_nmos[ide] @n.xdut.xtrte.xmn.nsg13_hv_nmos[idb]

.control
tran 10n 130u 0 10n
write step.raw
.endc
.end
