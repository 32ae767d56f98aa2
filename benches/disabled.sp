funnel-sink disabled state with en low
.include cells/funnel_sink.spice

* SUPPLY AND REFERENCES
Vin vin 0 {vdd}
Vref vref_source 0 1.0
Rref vref_source vref 10k
Cref vref 0 1p
Ibias 0 ibias 100n
Rbias ibias 0 1G
Cbias ibias 0 0.5p
Ren 0 en 1k

* REGULATOR, NO LOAD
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
Xfloor vin 0 vout tap mng nbias pbias disable fs_floor
Xdiv vout vfb 0 fs_divider
Xcout vout 0 fs_cout

* SOLVER
* With the sparse solver the operating point of two seeds in sixteen at ss_cold, VIN 3.3 V
* went to NaN in gmin stepping, source stepping and the transient fallback, and KLU finds it.
.options klu

.save v(vin) v(vout) i(vin) v(gate) v(trte_in) v(xtrte.hi) v(xtrte.hs) v(xtrte.lo) v(mng)
.save i(vmn) v(sense) v(xlimit.hold) v(xlimit.mirror) v(xlimit.leg) v(xlimit.excess) v(xlimit.ceiling)

.control
tran 100n 100u
linearize
let last = length(time) - 1
let first = last - 500
let supply = -i(vin)
let ivin = mean(supply[first,last]) * 1e9
let sink = i(vmn)
let imn = vecmax(abs(sink[first,last])) * 1e9

* HELD NODES
let gate_gap = vecmax(abs(v(vin)[first,last] - v(gate)[first,last]))
let hi_gap = vecmax(abs(v(vin)[first,last] - v(xtrte.hi)[first,last]))
let hs_gap = vecmax(abs(v(vin)[first,last] - v(xtrte.hs)[first,last]))
let lo_gap = vecmax(abs(v(xtrte.lo)[first,last]))
let in_gap = vecmax(abs(v(trte_in)[first,last]))
let mng_gap = vecmax(abs(v(mng)[first,last]))
let excess_gap = vecmax(abs(v(vin)[first,last] - v(xlimit.excess)[first,last]))
let ceiling_gap = vecmax(abs(v(vin)[first,last] - v(xlimit.ceiling)[first,last]))
let sense_gap = vecmax(abs(v(sense)[first,last]))
let hold_gap = vecmax(abs(v(xlimit.hold)[first,last]))
let mirror_gap = vecmax(abs(v(xlimit.mirror)[first,last]))
let leg_gap = vecmax(abs(v(xlimit.leg)[first,last]))
let trte_worst = vecmax(vecmax(vecmax(gate_gap, vecmax(hi_gap, hs_gap)), vecmax(lo_gap, in_gap)), mng_gap)
let limit_high = vecmax(excess_gap, ceiling_gap)
let limit_low = vecmax(vecmax(sense_gap, hold_gap), vecmax(mirror_gap, leg_gap))
let worst = vecmax(trte_worst, vecmax(limit_high, limit_low)) * 1e3
let vout_end = v(vout)[last] * 1e3

echo "ivin_na = $&ivin"
echo "imn_na = $&imn"
echo "worst_node_mv = $&worst"
echo "vout_mv = $&vout_end"
.endc
.end
