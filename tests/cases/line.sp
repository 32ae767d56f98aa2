Synthetic line step, written to line.raw by ngspice from tests/cases/line.sp for the tests of the line measure
* VOUT recovers exponentially from a known peak after each VIN rise and from a known dip
* after the VIN fall. The tests change the .param lines below and read them back.

* PARAMETERS
.param vlow=1.8 vhigh=3.3 trise=20u tfall=50u trerise=60u tstop=90u tedge=1u tramp=0.5u
.param vout_low=1.2 vout_high=1.203
.param peak1=0.25 peak2=0 taurise=1u
.param dip1=0.3 dip2=0 taufall=0.8u
.param repeak=0.2 taurerise=1.2u
.param gap=3u
.param tpeak1={trise+tedge} tpeak2={trise+tedge+gap}
.param tdip1={tfall+tedge} tdip2={tfall+tedge+gap} trepeak={trerise+tedge}

* Rises linearly to 1 over tramp up to tk, then decays with tau.
.func pulse(t, tk, tau) = t < tk ? min(max((t - tk + tramp)/tramp, 0), 1) : exp(-(t - tk)/tau)
.func ramp(t, t0) = min(max((t - t0)/tedge, 0), 1)

* SUPPLY
vin vin 0 pwl(0 {vlow} {trise} {vlow} {trise+tedge} {vhigh} {tfall} {vhigh} {tfall+tedge} {vlow}
+ {trerise} {vlow} {trerise+tedge} {vhigh} {tstop} {vhigh})

* OUTPUT
bvout vout 0 v = vout_low + (vout_high - vout_low)*(ramp(time, trise) - ramp(time, tfall) + ramp(time, trerise))
+ + peak1*pulse(time, tpeak1, taurise) + peak2*pulse(time, tpeak2, taurise)
+ - dip1*pulse(time, tdip1, taufall) - dip2*pulse(time, tdip2, taufall)
+ + repeak*pulse(time, trepeak, taurerise)

* This source puts a time point at every extreme of VOUT, so the sampled extremes are exact.
vmark mark 0 pwl(0 0 {tpeak1} 0 {tpeak2} 0 {tdip1} 0 {tdip2} 0 {trepeak} 0 {tstop} 0)
rmark mark 0 1k

.tran 20n {tstop} 0 20n

.control
run
write line.raw v(vin) v(vout)
.endc
.end
