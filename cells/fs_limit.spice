.subckt fs_limit vin vss vout gate sense nbias pbias disable tap

* LIMIT BUDGET
* The sense finger carries 1/200 of the pass current and the mirror passes a fifth of it to
* the threshold, so N is 1000. In a short vfb is near vss and the OTA's tail (4 uA) and the
* window's low side (20 uA) pull the gate down, so the limit settles at
* N (I_threshold + 24 uA / G) = 1000 (20 uA + 24 uA / 22), about 21 mA. The block bench gives
* 20.2 to 21.6 mA at the four corners, and 24.6 to 26.0 mA when the fall boost adds 46 uA.

* SENSE DRAIN SERVO
* XMR carries a fifth of the sensed current at a fifth of XMC's width, so both run at one
* density and XMC's source, the sense drain, sits one equal VSG above hold, at vout. In a short
* no servo can hold it there, because the sensed current must still leave through XMC into
* the mirror diode. The sense drain then stays near 0.8 V while vout is near vss, the finger
* has less VSD than the array and reads low, so the limit errs high (into 0.1 Ohm it is 1 to
* 1.5 mA above the 10% fall point). At the threshold the drain sits 20 to 55 mV above vout,
* which also reads low, so the limit never closes in on the rated load near dropout.
XMC mirror hold sense sense sg13_hv_pmos w=40u l=1u ng=5 as=7.9p ad=7.6p ps=57.8u pd=55.2u    ; 5 replica units, well at its source as XMR
XMR hold hold vout vout sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u    ; replica unit, well at vout
XMK hold nbias vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; one nbias unit biases the replica while the sensed current is nil

* SENSE MIRROR
XMD mirror mirror vss vss sg13_hv_nmos w=40u l=1u ng=5 as=7.9p ad=7.6p ps=57.8u pd=55.2u    ; 5 units, 100 uA at the threshold
XMM hold mirror vss vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u    ; 1 unit to the replica
XMN leg mirror vss vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u    ; 1 unit to the threshold
* Without a cascode XMN's drain follows VIN through the excess node, and its DIBL made the
* leg read 10% more at VIN 3.3 V than at 1.8 V. XMNC's gate is on the sense drain, which
* never falls below the mirror diode, so the leg keeps working in a short.
XMF tap mirror vss vss sg13_hv_nmos w=40u l=1u ng=5 as=7.9p ad=7.6p ps=57.8u pd=55.2u    ; 5 units to the pass-current floor, the whole sensed current
XMNC excess sense leg vss sg13_hv_nmos w=16u l=1u ng=2 as=3.52p ad=2.72p ps=24.88u pd=16.68u    ; wide, holds leg near 0.4 V

* THRESHOLD
* The threshold and the ceiling are pbias mirrors, short and wide at the pbias unit's W/L
* ratio, because forty 4u x 4u units would add several pF to pbias. Both add 250 to 270 fF
* to pbias (block bench, at rest).
XMT excess pbias vin vin sg13_hv_pmos w=32u l=1u ng=4 as=6.92p ad=5.44p ps=42.8u pd=33.36u    ; 20 uA

* GATE PULL-UP
XMPD excess excess vin vin sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; excess diode
XMCE ceiling pbias vin vin sg13_hv_pmos w=60u l=0.5u ng=6 as=11.9p ad=10.2p ps=79.6u pd=68.4u    ; ceiling 80 to 100 uA, above the 70 uA of pull-down with the fall boost
XMPU gate excess ceiling vin sg13_hv_pmos w=80u l=1u ng=8 as=15.3p ad=13.6p ps=101.8u pd=91.2u    ; 40 excess diodes, gain 21 to 22 after XMCE's drop

* DISABLE HOLDS
XMHP enable disable vin vin sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; local inverter, least rated size
XMHN enable disable vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; as XMHP
XMHE excess enable vin vin sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; excess to vin
XMHC ceiling enable vin vin sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; ceiling to vin
XMHS sense disable vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; sense to vss
XMHD mirror disable vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; mirror to vss
XMHL leg disable vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; leg to vss
XMHR hold disable vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; hold to vss
.ends fs_limit
