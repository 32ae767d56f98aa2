funnel-sink TRTE loop forced on, Tian's method and a transient
* The pass device is held off (its gate on vin) and a current is pushed into vout, so
* MN alone holds VOUT. The probe sits between vout and the divider top as in the main
* loop bench. A step of the pushed current must settle with no limit cycle.

* SUPPLY AND REFERENCES
Vin vin 0 {vdd}
Vref vref_source 0 1.0
Rref vref_source vref 10k
Cref vref 0 1p
Ibias 0 ibias 100n
Rbias ibias 0 1G
Cbias ibias 0 0.5p
Ren vin en 1k

* REGULATOR WITH THE PASS DEVICE OFF
Xbias vin 0 ibias en enable disable nbias pbias fs_bias
Xsoft vref 0 disable vref_soft vout vin nbias fs_softstart
Xota vin 0 vref_soft vfb nbias disable gate trte_in fs_ota
Xtrte vin 0 sink gate trte_in nbias pbias disable mng fs_trte
Vmn vout sink 0
Xcomp vout gate trte_in 0 fs_comp
Xpass vin vin vout sense fs_pass
Xlimit vin 0 vout vin sense nbias pbias disable tap fs_limit
Xfloor vin 0 vout tap mng nbias pbias disable fs_floor
Xdiv x vfb 0 fs_divider
Xcout vout 0 fs_cout
Ipush 0 vout dc 50u pwl(0 50u 20u 50u 20.1u 70u)

* PROBE
vprobe x vout dc 0 ac 1
iprobe 0 x dc 0 ac 0

.control
op
let vout_op = v(vout)
let sink_op = i(vmn) * 1e6
echo "vout_op = $&vout_op"
echo "imn_op_ua = $&sink_op"
ac dec 50 10 1g
write loop_v.raw v(x) i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 50 10 1g
write loop_i.raw v(x) i(vprobe)

* LIMIT CYCLE
tran 10n 60u 0 10n
linearize
let last = length(time) - 1
let first = last - 2000
let ripple = (vecmax(v(vout)[first,last]) - vecmin(v(vout)[first,last])) * 1e3
echo "ripple_mv = $&ripple"
.endc
.end
