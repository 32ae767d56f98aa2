funnel-sink ground current and the floor's sink against load, DC sweep from no load to 10 mA
.include cells/funnel_sink.spice

* SUPPLY AND REFERENCES
Vin vin 0 {vdd}
Vref vref_source 0 1.0
Rref vref_source vref 10k
Ibias 0 ibias 100n
Rbias ibias 0 1G
Ren vin en 1k

* REGULATOR
* The leaf blocks are wired as in cells/funnel_sink.spice, with a 0 V source in the floor's
* vout pin, so that its sink is read as a branch current.
Xbias vin 0 ibias en enable disable nbias pbias fs_bias
Xsoft vref 0 disable vref_soft vout vin nbias fs_softstart
Xota vin 0 vref_soft vfb nbias disable gate trte_in fs_ota
Xtrte vin 0 vout gate trte_in nbias pbias disable mng fs_trte
Xcomp vout gate trte_in 0 fs_comp
Xpass vin gate vout sense fs_pass
Xlimit vin 0 vout gate sense nbias pbias disable tap fs_limit
Xfloor vin 0 floor tap mng nbias pbias disable fs_floor
Vfloor vout floor 0
Xdiv vout vfb 0 fs_divider
Xcout vout 0 fs_cout

* LOAD
* ngspice sweeps linearly only, so the sweep steps an index and the load follows it through
* a table: 0, 0.5 uA, 1 to 10 uA in steps of 1 uA, 12 to 50 uA in five points, then 1-2-5
* steps from 100 uA to 10 mA. A tenth of an index step keeps each jump of the load small,
* and resolves the fade of the floor below 8 uA in 0.1 uA steps.
Vindex index 0 0
Vload vout load 0
Bload load 0 i = pwl(v(index),
+ 0, 0, 1, 0.5u, 2, 1u, 3, 2u, 4, 3u, 5, 4u, 6, 5u, 7, 6u, 8, 7u, 9, 8u, 10, 9u, 11, 10u,
+ 12, 12u, 13, 15u, 14, 20u, 15, 30u, 16, 50u, 17, 100u, 18, 200u, 19, 500u,
+ 20, 1m, 21, 2m, 22, 5m, 23, 10m)

* CONVERGENCE
* KLU is used as in the loop bench, where the sparse solver failed at no load and VIN 3.3 V.
* At tt and VIN 3.0 V both solvers give the same curve.
.options klu

.save v(vout) i(vin) i(vload) i(vfloor)

.control
dc vindex 0 23 0.1
write ground_curve.raw v(vout) i(vin) i(vload) i(vfloor)
.endc
.end
