.subckt fs_floor vin vss vout tap mng nbias pbias disable

* THRESHOLD
* tap carries a thousandth of the pass current (one unit of fs_limit's sense mirror). The
* threshold source meets it at a pass current near 7 uA, and whatever it gives beyond the
* tap flows in the floor diode.
XMT tap pbias vin vin sg13_hv_pmos w=0.55u l=8u ng=1 as=0.19p ad=0.19p ps=1.78u pd=1.78u    ; W/L 1/16 of the pbias unit, 35 nA

* SINK
* The floor diode is a stack of sixteen units of the sink's finger length, so that the
* ratio to the sink does not rest on the threshold voltage of a long device.
XMD1 tap tap stack1 vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; floor diode, W/L 1/16
XMD2 stack1 tap stack2 vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; as XMD1
XMD3 stack2 tap stack3 vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; as XMD1
XMD4 stack3 tap stack4 vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; as XMD1
XMD5 stack4 tap stack5 vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; as XMD1
XMD6 stack5 tap stack6 vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; as XMD1
XMD7 stack6 tap stack7 vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; as XMD1
XMD8 stack7 tap stack8 vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; as XMD1
XMD9 stack8 tap stack9 vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; as XMD1
XMD10 stack9 tap stack10 vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; as XMD1
XMD11 stack10 tap stack11 vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; as XMD1
XMD12 stack11 tap stack12 vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; as XMD1
XMD13 stack12 tap stack13 vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; as XMD1
XMD14 stack13 tap stack14 vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; as XMD1
XMD15 stack14 tap stack15 vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; as XMD1
XMD16 stack15 tap vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; as XMD1
XMS clamp tap vss vss sg13_hv_nmos w=375u l=1u ng=15 as=73.9p ad=71.3p ps=395.9u pd=380u    ; 6000 floor diodes, K = 6
* XCF sets the floor's pole. The floor diode carries about 5 nA at no load, and K times the
* pole must stay well under the main loop's crossover near 140 kHz.
XCF tap vss cap_cmim w=73.5u l=73.5u    ; 4 pF, pole near 4 kHz, K times it near 25 kHz
XMC vout nbias clamp vss sg13_hv_nmos w=120u l=2u ng=12 as=24.4p ad=22.8p ps=138.1u pd=127.8u    ; clamp at 120 nbias units, about 12 uA, cascode below it

* FAST-ON PRESET
* The slow floor needs tens of us to turn on after a release, and the unloaded loop starts
* its cycle at once. MN's gate, which fires in every fast release, is mirrored here onto
* the floor diode and drives the sink to its clamp. At rest mng sits at vss and the preset
* draws nothing.
XMPN preset mng vss vss sg13_hv_nmos w=10u l=1u ng=2 as=1.9p ad=3.4p ps=12.9u pd=13.36u    ; wide, so that the few hundred mV on mng in a small release give microamperes
XMPD preset preset vin vin sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; preset diode
XMPO tap preset vin vin sg13_hv_pmos w=10u l=1u ng=2 as=1.9p ad=3.4p ps=12.9u pd=13.36u    ; 1:5 into the floor diode, so that it charges XCF within a microsecond

* DISABLE HOLDS
XMHP enable disable vin vin sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; local inverter, least rated size
XMHN enable disable vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; as XMHP
XMHT tap disable vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; tap to vss
XMHC clamp disable vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; clamp to vss
XMHD preset enable vin vin sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; preset to vin

* ESTIMATED WIRE LOADS
Cexcess tap vss 5f
Cpreset preset vss 2f
Cclamp clamp vss 10f
.ends fs_floor
