.subckt fs_floor vin vss vout tap mng nbias pbias disable

* THRESHOLD
* tap carries 1/200 of the pass current (five units of fs_limit's sense mirror). The
* threshold source meets it at a pass current I_T near 8 uA, and whatever it gives beyond
* the tap flows in the floor diode. At 10 uA of load the tap takes about 12 nA more than
* XMT gives at the corners. Over seeds 1 to 16 of the block bench at VIN 3.3 V, I_T spreads
* by 0.78 uA (sigma) at tt and 0.89 uA at ss_cold. Most of it comes from outside this cell,
* as runs with mismatch on one group alone show at tt: fs_bias's nbias diode about 0.6 uA,
* the sense finger 0.4 uA, fs_limit's XMD and XMF 0.34 uA. XMT adds about 0.1 uA, so its
* size does not set the spread.
XMT tap pbias vin vin sg13_hv_pmos w=0.6u l=8u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u    ; about 40 nA, I_T 7.95 to 8.5 uA over the corners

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
XMS clamp tap vss vss sg13_hv_nmos w=420u l=1u ng=15 as=82.8p ad=79.9p ps=441u pd=424u    ; 6720 floor diodes, K 5.2 to 6.5 (34 nominal, the 1 um stack units conduct more than their share at nA)
* XCF sets the floor's pole. The floor diode carries about 1 nA at no load, and K times the
* pole must stay well under the main loop's crossover near 140 kHz. XCF also sets how fast
* the sink lets go once the pass current is above I_T, because tap then falls at only
* (I_pass - I_T)/200 into XCF. At 4 pF the sink let go in half the time, but the step from
* no load to 10 mA undershot by 350.8 mV at ss_hot, so XCF stays at 8 pF.
XCF tap vss cap_cmim w=73.5u l=73.5u    ; 8 pF
* The preset swings clamp by a few hundred mV within a microsecond, and through XMC's gate
* capacitance that kicks nbias. At 2 um XMC kicked it by 15 mV for 1 us, which sped up every
* release of the regulator by a quarter, so XMC is at 1 um, 40% of the gate area.
XMC vout nbias clamp vss sg13_hv_nmos w=100u l=1u ng=10 as=20.4p ad=19p ps=115.7u pd=106.5u    ; clamp 10.3 to 10.9 uA, 200 nbias units of W/L because the 1 um device carries less, cascode on the drain side because a source-side clamp degenerated K

* FAST-ON PRESET
* The slow floor needs tens of us to turn on after a release, and the unloaded loop starts
* its cycle at once. MN's gate, which fires in every fast release, is mirrored here onto
* the floor diode and drives the sink to its clamp, and XCF holds it there until the pass
* current has risen past I_T. At rest mng sits at vss and the preset draws nothing. Its
* leakage into tap is taken by XMF at any load above I_T.
XMPN preset mng vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u    ; wide enough that the few hundred mV on mng in a small release give a microampere, small beside MN on its gate
XMPD preset preset vin vin sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; preset diode, one unit of the 1:20 mirror
XMPO tap preset vin vin sg13_hv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u    ; 1:20 into the floor diode, so that XCF is charged within a microsecond

* DISABLE HOLDS
XMHP enable disable vin vin sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; local inverter, least rated size
XMHN enable disable vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; as XMHP
XMHT tap disable vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; rated length, holds tap and so the sink off while disabled
XMHC clamp disable vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; rated length, holds clamp at vss while disabled
XMHD preset enable vin vin sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; rated length, holds the preset off while disabled

* ESTIMATED WIRE LOADS
Cexcess tap vss 5f
Cpreset preset vss 2f
Cclamp clamp vss 10f
.ends fs_floor
