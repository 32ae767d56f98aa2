.subckt fs_limit vin vss vout gate sense nbias pbias disable

* SENSE DRAIN SERVO
XMC mirror hold sense sense sg13_hv_pmos w=40u l=1u ng=5 as=7.9p ad=7.6p ps=57.8u pd=55.2u    ; cascode, 5 replica units
XMR hold hold vout vout sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u    ; replica at the cascode's density
XMK hold nbias vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; one nbias unit keeps the replica awake

* SENSE MIRROR
XMD mirror mirror vss vss sg13_hv_nmos w=40u l=1u ng=5 as=7.9p ad=7.6p ps=57.8u pd=55.2u    ; 5 units
XMM hold mirror vss vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u    ; 1 unit to the replica
XMN leg mirror vss vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u    ; 1 unit to the threshold
XMNC excess sense leg vss sg13_hv_nmos w=16u l=1u ng=2 as=3.52p ad=2.72p ps=24.88u pd=16.68u    ; cascode

* THRESHOLD
XMT excess pbias vin vin sg13_hv_pmos w=32u l=1u ng=4 as=6.92p ad=5.44p ps=42.8u pd=33.36u    ; 20 uA

* GATE PULL-UP
XMPD excess excess vin vin sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; excess diode
XMCE ceiling pbias vin vin sg13_hv_pmos w=60u l=0.5u ng=6 as=11.9p ad=10.2p ps=79.6u pd=68.4u    ; ceiling about 100 uA
XMPU gate excess ceiling vin sg13_hv_pmos w=80u l=1u ng=8 as=15.3p ad=13.6p ps=101.8u pd=91.2u    ; 40 excess diodes

* DISABLE HOLDS
XMHP enable disable vin vin sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMHN enable disable vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMHE excess enable vin vin sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMHC ceiling enable vin vin sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMHS sense disable vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMHD mirror disable vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMHL leg disable vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMHR hold disable vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends fs_limit
