.subckt fs_pass vin gate vout sense

* PASS DEVICE
XMP1 drain gate_int source vin sg13_hv_pmos w=750u l=0.5u ng=50 as=147p ad=142.5p ps=799.6u pd=769u   ; 3 mm at rated length in four 15 um x 50 finger blocks
XMP2 drain gate_int source vin sg13_hv_pmos w=750u l=0.5u ng=50 as=147p ad=142.5p ps=799.6u pd=769u    ; as XMP1
XMP3 drain gate_int source vin sg13_hv_pmos w=750u l=0.5u ng=50 as=147p ad=142.5p ps=799.6u pd=769u    ; as XMP1
XMP4 drain gate_int source vin sg13_hv_pmos w=750u l=0.5u ng=50 as=147p ad=142.5p ps=799.6u pd=769u    ; as XMP1

* SENSE FINGER
* The sense device is one whole finger of the array, 1:200, because a narrower finger is no
* unit copy of the 15 um fingers. Its dummies must sit on their own diffusion, so that they
* are not read as shorted devices beside it.
XMS sense gate_int source vin sg13_hv_pmos w=15u l=0.5u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u    ; one finger of XMP1, at the array's centre

* WIRING
* The buses carry the limit current, 30 mA at most, at 125 C. The kit's densities (SG13G2
* Process Specification, 2.15 Maximum Current Densities) hold for 11 years at 105 C, so they
* are halved for 125 C: 1 mA/um on Metal2 to Metal5, 7.5 mA/um on TopMetal1, 0.7 mA a TopVia1.
* Each bus is then a 30 um stack of Metal2 to Metal5 over the array (about 45 mOhm with its
* taps spread along it), a 20 um TopMetal1 strap of 5 squares to the pin (120 mOhm at
* 24 mOhm/sq hot, from 2.13) and 45 TopVia1 and a via stack per finger group (about 80 mOhm).
RS vin source 0.25        ; source bus
RD drain vout 0.25        ; drain bus
RG gate gate_int 200     ; gate distribution
CG gate vin 0.3p        ; gate bus beside the source bus
.ends fs_pass
