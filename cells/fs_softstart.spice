.subckt fs_softstart vref vss disable vref_soft vout vin nbias

* REFERENCE FILTER
XR vref vref_soft vss rhigh w=0.5u l=735u b=0    ; 2 MOhm
XC vref_soft vss cap_cmim w=52u l=52u    ; 4 pF, tau 8 us, so a 100 us VIN ramp does not leave the loop in dropout; the filter is within 3% 28 us after release

* DISCHARGE
XMD vref_soft disable vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; rated length, empties the filter while disabled

* VIN RAMP COMPENSATION
* While VIN rises the pass gate must follow it, and the OTA charges the gate's 30 pF to
* VOUT with about 1 uA at 33 mV/us, which it draws from an input offset of 35 mV at ss_hot.
* XCR's current, mirrored out of vref_soft through the filter's 2 MOhm, lowers the target
* by about as much for as long as VIN rises. XMRL caps it at a fifth of an nbias unit, so
* a VIN step of 1.5 V in 1 us moves vref_soft by about 5 mV. A ramp of 3.3 V in 40 us
* needs about 2.5 uA on the gate and so an offset of about 40 mV, which the cap allows.
XCR vin ramp cap_cmim w=15u l=15u    ; 0.35 pF, 11 nA at 33 mV/us, 28 nA at 82 mV/us
XMRD ramp ramp vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; diode for XCR's current, the nbias unit's geometry, weak inversion at 5 nA
XMRM lim ramp vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; as XMRD, a 1:1 mirror
XMRL vref_soft nbias lim vss sg13_hv_nmos w=2u l=20u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; W/L a fifth of the nbias unit, limits the mirror to about 20 nA
* While disabled nbias is cut, and lim and ramp would be held by leakage alone. With them
* free, the disabled operating point of two mismatch seeds in sixteen at ss_cold did not
* converge, so both are held at vss.
XMRH lim disable vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; rated length, holds lim while disabled
XMRG ramp disable vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; rated length, holds ramp while disabled

* OUTPUT DISCHARGE
* While disabled VOUT is held at vss, because a VIN ramp lifts the gate and couples
* about a quarter of it into VOUT through the 30 pF of fs_comp.
XMOD vout disable vss vss sg13_hv_nmos w=10u l=0.6u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u    ; sinks that coupling current at VIN 0.8 V

* ESTIMATED WIRE LOADS
Cvref_soft vref_soft vss 5f
Cvout vout vss 20f
Cramp ramp vss 2f
.ends fs_softstart
