.subckt fs_hold vin vss vout gate vfb vref_soft ramp nbias pbias disable

* DROPOUT DETECTOR
* On a slow VIN ramp the filter would reach vref while VIN still holds the loop in dropout,
* with the pass gate at its low limit, and VOUT would then follow VIN past the band. XMDP
* detects dropout as the gate lying more than a PMOS threshold below vout, which never
* happens in regulation or in limit. Once dropout and a rising VIN have lasted about 3 us
* together, the pair XMHA and XMHB pulls vref_soft to about 30 mV under vfb, the OTA lifts
* the gate, and the filter restarts from there while VIN gives headroom.
XMDP drop gate vout vin sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; outruns XMDL a few tens of mV above its threshold; bulk at vin keeps it off at VIN 1.6 V and 10 mA
XMDL drop nbias vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; 1 nbias unit, the detector's threshold current
XMDD drop disable vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; rated length, holds drop while disabled
XMIP drop_n drop vin vin sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; weak, so drop switches near an NMOS threshold
XMIN drop_n drop vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; rated length

* RISING VIN
* ramp is the diode node of fs_softstart's VIN ramp compensation. In DC no current flows
* in its capacitor XCR, ramp sits at vss and still at vin, so the hold is off in
* every operating point that Newton iteration can reach. The dropout that a DC sweep or a
* slow fall of VIN holds therefore keeps the gate at its low limit.
XMRS still ramp vss vss sg13_hv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u    ; 40 times XMRD, outruns XMRP once ramp passes about 0.3 V
XMRP still pbias vin vin sg13_hv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; a twentieth of the pbias unit, about 25 nA; a fortieth cost the loop bench more operating points at tt
XMRE still disable vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; rated length, holds still while disabled

* HOLD TIMER
* The current source sits above the switch, so charge rests at vin and not on leakage
* while the switch is open.
XMTC charge pbias vin vin sg13_hv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; an eighth of the pbias unit, about 70 nA whatever VIN
XMTS timer drop_n charge vin sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; rated length, switch
XMTH charge disable vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; rated length, holds charge while disabled
XMTR timer drop_n vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; rated length, empties the timer within 0.1 us once dropout ends
XMTQ timer still vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; rated length, empties the timer while VIN is not rising
XCT timer vss cap_cmim w=17u l=17u    ; 0.43 pF, XMH conducts about 3 us after dropout and a rising VIN meet; still falls only once ramp has followed VIN up by about 0.3 V, so a longer delay comes too late on the 160 us ramp

* HOLD
* XMHB is four times wider than XMHA, so the pair settles about 30 mV under vfb while it
* sinks the filter's 30 to 100 nA, and the OTA leaves the gate's low limit.
XMHA vref_soft vref_soft tail vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; weak inversion at the hold's currents
XMHB vin vfb tail vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; 4 times XMHA
XMH tail timer sink vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; rated length, switch on the timer
XMHL sink nbias vss vss sg13_hv_nmos w=6u l=2u ng=6 as=1.32p ad=1.32p ps=9.76u pd=9.76u    ; 6 nbias units, the hold's 0.6 uA
XMHD1 tail disable vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; rated length, holds tail while disabled
XMHD2 sink disable vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; rated length, holds sink while disabled

* ESTIMATED WIRE LOADS
Cdrop drop vss 2f
Ctimer timer vss 2f
Ctail tail vss 2f
Cstill still vss 2f
.ends fs_hold
