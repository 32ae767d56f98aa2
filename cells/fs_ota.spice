.subckt fs_ota vin vss vref vfb nbias disable gate copy

* TAIL
XM0 tail nbias vss vss sg13_hv_nmos w=40u l=2u ng=40 as=7.9p ad=7.6p ps=57.8u pd=55.2u   ; 40 bias units, 4 uA

* INPUT PAIR
XM1 gate vref tail vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  ; W/L 10 at 2 uA, moderate inversion
XM2 mir vfb tail vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u    ; as XM1, matched pair

* MIRROR LOAD AND COPY
XM3 mir mir vin vin sg13_hv_pmos w=8u l=2u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u   ; VSG about 0.8 V at 2 uA
XM4 gate mir vin vin sg13_hv_pmos w=8u l=2u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u    ; as XM3, matched load
XM5 copy mir vin vin sg13_hv_pmos w=4u l=2u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u    ; half of the diode side, 1 uA

* DISABLE
XMIP enable_n disable vin vin sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; local inverter, minimum rated length
XMIN enable_n disable vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; rated length, minimum width
XMPG gate enable_n vin vin sg13_hv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u   ; keeps the gate with a 0.3 V/us VIN ramp
XMPM mir enable_n vin vin sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; cuts the mirror and the copy

.ends fs_ota
