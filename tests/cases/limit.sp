Synthetic load sweep, written to limit.raw by ngspice from tests/cases/limit.sp for the tests of the limit measure
* VOUT is min(vreg, ilim R), so the current is exactly ilim wherever VOUT has fallen, and
* the 10% fall point is ilim.

* PARAMETERS
.param vreg=1.2 ilim=20m
.param rstart=120 rstop=30 rstep=-0.1

vr r 0 dc {rstart}
bvout vout 0 v = min(vreg, ilim * v(r))
vload vout load dc 0
bload load 0 i = v(load) / v(r)

.dc vr {rstart} {rstop} {rstep}

.control
run
write limit.raw v(vout) i(vload)
.endc
.end
