.subckt fs_softstart vref vss disable vref_soft vout

* REFERENCE FILTER
XR vref vref_soft vss rhigh w=0.5u l=735u b=0    ; 2 MOhm
XC vref_soft vss cap_cmim w=32u l=32u    ; 1.5 pF, tau 3 us, so VOUT settles within 3% in about 10 us

* DISCHARGE
XMD vref_soft disable vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; rated length, empties the filter while disabled

* OUTPUT DISCHARGE
* While disabled VOUT is held at vss, because a VIN ramp lifts the gate and couples
* about a quarter of it into VOUT through the 30 pF of fs_comp.
XMOD vout disable vss vss sg13_hv_nmos w=10u l=0.6u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u    ; sinks that coupling current at VIN 0.8 V

* ESTIMATED WIRE LOADS
Cvref_soft vref_soft vss 5f
Cvout vout vss 20f
.ends fs_softstart
