.subckt fs_trte vin vss vout gate trte_in nbias pbias disable mng

* INPUT MIRROR
XMI0 trte_in trte_in vss vss sg13_hv_nmos w=3u l=6u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u    ; long, strong inversion at 1 uA against DIBL
XMI1 hi trte_in vss vss sg13_hv_nmos w=3u l=6u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u    ; 1:1 to the pull-up comparator
XMI2 lo trte_in vss vss sg13_hv_nmos w=3u l=6u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u    ; 1:1 to the low comparator
XMI3 hs trte_in vss vss sg13_hv_nmos w=3u l=6u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u    ; 1:1 to the sink comparator

* THRESHOLD SOURCES
XMT1 hi pbias vin vin sg13_hv_pmos w=12u l=4u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u    ; 1.5x balanced copy, 3 pbias units
XMT2 lo pbias vin vin sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; 0.5x balanced copy, 1 pbias unit
XMT3 hs pbias vin vin sg13_hv_pmos w=12u l=4u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u    ; 1.5x balanced copy, 3 pbias units

* GATE PULL-UP
* The copy current above the threshold flows in a diode and is mirrored 400 times onto the
* gate, up to the limit of XMUS and XMUE. A proportional pull-up lets go as VOUT returns, so the
* gate is not carried past its light-load level the way a switched source carries it.
XMPHU hi hi vin vin sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; excess diode, W/L 0.5
XMUS pullup pbias vin vin sg13_hv_pmos w=28u l=1u ng=7 as=6.44p ad=5.32p ps=38.4u pd=30.4u    ; 17.5 uA, about 19 uA of limit with XMUE at rest, short for a small kick on pbias
XMUW gate hi pullup vin sg13_hv_pmos w=100u l=0.5u ng=20 as=20.5p ad=19p ps=118.2u pd=107.6u    ; W/L 200, 400 times the excess diode

* VIN EDGE BOOST
* A VIN step of 1.5 V in 1 us must move the gate against the 30 pF of fs_comp, which
* takes about 45 uA either way. XCE holds the edge node while VIN moves. On a rise the
* edge diode charges it with C dVIN/dt and XMUE adds 16 times that current to the
* pull-up limit. On a fall pbias drops with VIN, XMF discharges the node into the fall
* diode and XMLF sinks 16 times that current from the gate. At rest XMF carries 50 nA,
* which XMFK absorbs, and XMUE adds 1.6 uA of limit only, so load steps see the 20 uA
* sources. XMF is biased by a copy of the edge diode and a second diode, because one set
* 0.2 V below its threshold answered a fall only after 0.6 V of it at ss_cold.
XMED edge edge vin vin sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; edge diode
XMEB edge nbias vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; one nbias unit keeps the diode awake
XCE edge vss cap_cmim w=36u l=36u    ; 1.9 pF, 2.9 uA at 1.5 V/us
XMUE pullup edge vin vin sg13_hv_pmos w=16u l=1u ng=4 as=4.28p ad=3.12p ps=26.16u pd=17.56u    ; 16 edge diodes, 48 uA at 1.5 V/us
XMA rail rail vin vin sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; copy of the edge diode, rail sits where edge rests
XMR fallref fallref rail vin sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; sets XMF's gate one diode below rail
XMRB fallref nbias vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; one nbias unit for the stack
XMF fall fallref edge vin sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; half of XMR, 50 nA at rest
XMFK fall nbias vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; one nbias unit takes XMF's rest current
XMFD fall fall vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; fall diode
XMLF gate fall vss vss sg13_hv_nmos w=16u l=1u ng=4 as=4.28p ad=3.12p ps=26.16u pd=17.56u    ; 16 fall diodes

* SINK DRIVE
* A separate comparator with a diode load drives MN, so the TRTE loop has one slow node
* (vout) and MN's current is a mirror of the excess copy, bounded by I_on whatever VIN is.
* XMK takes the first 100 nA of the drive. Without it, the leakage of XMIW at ff_hot,
* multiplied by 40 in MN, reached 29 nA at rest.
XMPH hs hs vin vin sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; excess diode, W/L 2
XMIS starve pbias vin vin sg13_hv_pmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u    ; I_on limit 8 uA
XMIW mng hs starve vin sg13_hv_pmos w=12u l=0.5u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u    ; 12 times the excess diode
XMD mng mng vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; one finger of MN, sets its gate
XMK mng nbias vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; one nbias unit, 100 nA
XMN vout mng vss vss sg13_hv_nmos w=40u l=1u ng=40 as=7.9p ad=7.6p ps=57.8u pd=55.2u    ; 40 fingers of MD, about 220 uA at most, L 1u for leakage

* GATE PULL-DOWN
* The 20 uA sink is split in two halves, one switched at its drain and one at its source.
* Their charge kicks on nbias have opposite sign and cancel to a few mV at VIN 1.8 V.
XMLWA gate lo pulldowna vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; rated length, drain switch
XMLSA pulldowna nbias vss vss sg13_hv_nmos w=110u l=2u ng=11 as=22.4p ad=22.4p ps=124.48u pd=124.48u    ; 10 uA, W/L of 110 nbias units since wide fingers lose 8%
XMLSB gate nbias pulldownb vss sg13_hv_nmos w=110u l=2u ng=11 as=22.4p ad=22.4p ps=124.48u pd=124.48u    ; 10 uA, as XMLSA
XMLWB pulldownb lo vss vss sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; rated length, wide so that its drop barely degenerates XMLSB

* BIAS DECOUPLING
XCP pbias vin cap_cmim w=36u l=36u    ; 1.9 pF, holds the kicks on pbias under 10 mV

* DISABLE HOLDS
XMHP enable disable vin vin sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; local inverter for the PMOS holds, least rated size
XMHN enable disable vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; as XMHP
XMHH hi enable vin vin sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; hi to vin
XMHS hs enable vin vin sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; hs to vin
XMHL lo disable vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; lo to vss, against the 0.5 uA threshold source
XMHT trte_in disable vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; trte_in to vss
XMHE edge enable vin vin sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; edge to vin
XMHF fall disable vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; fall to vss
XMHM mng disable vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; mng to vss
.ends fs_trte
