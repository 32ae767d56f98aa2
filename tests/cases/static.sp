Synthetic start-up, written to static.raw, no_load.raw and tied_enable.raw by ngspice from tests/cases/static.sp for the tests of the static measure
* VOUT rises exponentially from the enable edge (or from the bias arrival) with a known tau.
* The tests change the .param lines below and read them back.

* PARAMETERS
.param vdd=1.8 ten=5u tedge=100n tau=10u vfinal=1.2 tstop=300u
.param iload=1m ignd=7u
.param sinkrest=2n spike1=5n spike2=0 tspike1=270u tspike2=280u
.param bump1=0 bump2=0 tbump1=10u tbump2=20u tbias=50u
.param floorrest=5n floorslope=100u floorspike=0 tfloorspike=260u

.func pulse(t, t0) = max(0, 1 - abs(t - t0)/200n)
.param tstart={ten+tedge/2}

* ENABLE AND BIAS
ven en 0 pwl(0 0 {ten} 0 {ten+tedge} {vdd})
ibias 0 bias_source pwl(0 0 {tbias} 0 {tbias+1u} 100n)
vbias_sense bias_source bias dc 0
rbias bias 0 1meg

* OUTPUT
bvout vout 0 v = vfinal*(1 - exp(-max(time - tstart, 0)/tau))
+ + bump1*pulse(time, tbump1) + bump2*pulse(time, tbump2)
vload vout load dc 0
rload load 0 {vfinal/iload}

* SUPPLY
vin supply 0 dc 0
bdraw supply 0 i = v(vout)/(vfinal/iload) + ignd

* SINK
vsink sink_source sink dc 0
bsink sink 0 i = sinkrest + spike1*pulse(time, tspike1) - spike2*pulse(time, tspike2)
rsink sink_source 0 1

* FLOOR
* The pass-current floor's sink, read as in benches/static.sp in a 0 V source from vout:
* floorrest plus a ramp of floorslope (A/s) from time 0, and a spike at tfloorspike.
vfloor vout floor dc 0
bfloor floor 0 i = floorrest + floorslope*time + floorspike*pulse(time, tfloorspike)

* This source puts a time point at every extreme, so the sampled extremes are exact, and at
* the corners of the floor's spike, so that its sampled area is too.
vmark mark 0 pwl(0 0 {tbump1} 0 {tbump2} 0 {tfloorspike-200n} 0 {tfloorspike} 0 {tfloorspike+200n} 0 {tspike1} 0 {tspike2} 0 {tstop} 0)
rmark mark 0 1k

.tran 100n {tstop} 0 100n

.control
run
write static.raw v(vout) v(en) i(vload) i(vin) i(vsink) i(vfloor)
write tied_enable.raw v(vout) i(vbias_sense)
write no_load.raw v(vout) v(en) i(vin)
.endc
.end
