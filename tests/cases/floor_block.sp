Synthetic pass-current floor sweep, written to floor_block.raw by ngspice from tests/cases/floor_block.sp for the tests of the floor measure
* The floor sinks gain (ithreshold - I_pass), clamped between 0 and clamp, as the pass
* current is swept from istart to istop. The tests change the .param lines below and read
* them back to compute the expected figures.

* PARAMETERS
.param clamp=12u gain=6 ithreshold=7u
.param istart=0 istop=20u istep=0.05u

* Both currents read positive as in benches/blocks/fs_floor.sp: the pass current out of the
* pass device, the floor's sink into the floor.
vswept s 0 dc 0
vpass 0 p dc 0
bpass p 0 i = v(s)
vfloor 0 f dc 0
bfloor f 0 i = min(clamp, gain * max(0, ithreshold - v(s)))
vtap tap 0 dc 0.5

.dc vswept {istart} {istop} {istep}

.control
run
write floor_block.raw i(vpass) i(vfloor) v(tap)
.endc
.end
