Synthetic short and heavy load, written to limit_short.raw by ngspice from tests/cases/limit_short.sp for the tests of the limit measure
* VOUT is regulated at 1.2 V, falls into the short at 120 us, climbs to vreg + over at
* 183 us after the removal at 180 us and falls back linearly by 189 us. A sine of amplitude
* ripple/2 rides on it throughout. The load current peaks at ipeak 0.3 us after the onset
* and settles at ilim 0.3 us later.

* PARAMETERS
.param vreg=1.2 over=0.1 ripple=1m ipeak=45m ilim=22m
.param tremove=180u

* LOADS
vshort short 0 pwl(0 0 120u 0 121u 10 {tremove} 10 {tremove+1u} 0)
vheavy heavy 0 pwl(0 0 230u 0 231u 25m)

* OUTPUT
vbase base 0 pwl(0 {vreg} 120u {vreg} 121u 2.3m {tremove} 2.3m {tremove+3u} {vreg+over} {tremove+9u} {vreg} 230u {vreg} 231u 0.9)
vsine wave base sin(0 {ripple/2} 1meg)
bvout vout 0 v = v(wave)
vcurrent ishape 0 pwl(0 10u 120u 10u 120.3u {ipeak} 120.6u {ilim} {tremove} {ilim} {tremove+1u} 10u 230u 10u 231u {ilim})
vload vout load dc 0
bload load 0 i = v(ishape)

.tran 5n 290u 0 5n

.control
run
write limit_short.raw v(vout) i(vload) v(short) v(heavy)
.endc
.end
