Synthetic release to no load, written to release_zero.raw by ngspice from tests/cases/release_zero.sp for the tests of the release measure
* The load follows benches/release_zero.sp: 1 mA from 11 us, released at trel1, 10 mA from
* tup, released at trel10, every edge tedge long. VOUT falls by rout times the load and is
* written as exponential recoveries from known extremes at the ends of the edges. The tests
* change the .param lines below and read them back to compute the expected figures.

* PARAMETERS
.param vzero=1.2 rout=0.5
.param ilow=1m ihigh=10m tload=10u trel1=150u tup=251u trel10=282u tedge=1u tstop=383u
.param over1=0.14 tau1=0.8u over10=0.2 tau10=0.5u under=0.3 tauup=1u
.param ripple=0 tripple=400u nripple=5 period=2u
.param taustart=1n
.param tpeak1={trel1+tedge} tpeak10={trel10+tedge} tmin={tup+tedge}

* Rises linearly to 1 over tedge up to tk, then decays with tau.
.func peak(t, tk, tau) = t < tk ? min(max((t - tk + tedge)/tedge, 0), 1) : exp(-(t - tk)/tau)
.func ramp(t, t0) = min(max((t - t0)/tedge, 0), 1)

* OUTPUT
* taustart slows the start so that VOUT may still be rising at the first release. The ripple
* is a sine of amplitude ripple for nripple whole periods from tripple.
vrip rip 0 sin(0 {ripple} {1/period} {tripple})
bvout vout 0 v = (1 - exp(-time/taustart))*(vzero - rout*(ilow*(ramp(time, tload) - ramp(time, trel1))
+ + ihigh*(ramp(time, tup) - ramp(time, trel10))))
+ + over1*peak(time, tpeak1, tau1) + over10*peak(time, tpeak10, tau10) - under*peak(time, tmin, tauup)
+ + (time < tripple + nripple*period ? v(rip) : 0)

* LOAD
vload vout load dc 0
iload load 0 pwl(0 0 {tload} 0 {tload+tedge} {ilow} {trel1} {ilow} {trel1+tedge} 0 {tup} 0 {tup+tedge} {ihigh}
+ {trel10} {ihigh} {trel10+tedge} 0)

* This source puts a time point at every extreme of VOUT, so the sampled extremes are exact.
vmark mark 0 pwl(0 0 {tpeak1} 0 {tmin} 0 {tpeak10} 0 {tstop} 0)
rmark mark 0 1k

.tran 10n {tstop} 0 10n

.control
run
write release_zero.raw v(vout) i(vload)
.endc
.end
