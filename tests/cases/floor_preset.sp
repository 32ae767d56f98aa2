Synthetic fast-on preset, written to floor_preset.raw by ngspice from tests/cases/floor_preset.sp for the tests of the floor measure
* MN's gate rises to vmng over tedge from trise and falls tpulse later. delay after its
* half-way point the sink leaves rest and rises exponentially with tau towards top, which the
* tests set against the clamp of tests/cases/floor_block.sp.

* PARAMETERS
.param top=12u rest=5n
.param trise=20u tedge=100n vmng=2 tpulse=2u delay=100n tau=0.4u tstop=60u
.param tstart={trise+tedge/2+delay}

vmng mng 0 pwl(0 0 {trise} 0 {trise+tedge} {vmng} {trise+tpulse} {vmng} {trise+tpulse+tedge} 0)
rmng mng 0 1meg
vfloor 0 f dc 0
bfloor f 0 i = rest + (top - rest)*(1 - exp(-max(time - tstart, 0)/tau))

* This source puts a time point where the sink starts to rise.
vmark mark 0 pwl(0 0 {tstart} 0 {tstop} 0)
rmark mark 0 1k

.tran 5n {tstop} 0 5n

.control
run
write floor_preset.raw i(vfloor) v(mng)
.endc
.end
