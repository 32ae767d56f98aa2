Synthetic fs_limit sweep, written to limit_block.raw by ngspice from tests/cases/limit_block.sp for the tests of the limit measure
* The pull-up is gain/5 times the sensed current above 5 ithreshold, up to ceiling, and the
* sense drain sits offset above vout. The array carries ratio times the sensed current.

* PARAMETERS
.param ithreshold=20u gain=22 ceiling=90u offset=30m ratio=200

vswept s 0 dc 0
vsense 0 n1 dc 0
bsense n1 0 i = v(s)
vsg 0 n2 dc 0
bpullup n2 0 i = -min(ceiling, gain / 5 * max(0, v(s) - 5 * ithreshold))
vout vout 0 dc 1.2
vpass 0 n3 dc 0
bpass n3 0 i = ratio * v(s)
vdrain sense 0 dc {1.2 + offset}

.dc vswept 0 300u 0.5u

.control
run
write limit_block.raw v(vout) v(sense) i(vsense) i(vsg) i(vpass)
.endc
.end
