.subckt fs_comp vout gate trte_in vss

* MILLER CAPACITOR AND NULLING RESISTOR
XRZ gate cz vss rppd w=1u l=77u b=0    ; 20 kOhm, Miller zero near the light-load output pole
XCC1 cz vout cap_cmim w=30u l=30u    ; 9 units of 1.35 pF, Cc 12.2 pF
XCC2 cz vout cap_cmim w=30u l=30u
XCC3 cz vout cap_cmim w=30u l=30u
XCC4 cz vout cap_cmim w=30u l=30u
XCC5 cz vout cap_cmim w=30u l=30u
XCC6 cz vout cap_cmim w=30u l=30u
XCC7 cz vout cap_cmim w=30u l=30u
XCC8 cz vout cap_cmim w=30u l=30u
XCC9 cz vout cap_cmim w=30u l=30u

* FEEDFORWARD TO THE GATE
XCG1 gate vout cap_cmim w=30u l=30u    ; 13 units, Cff_g 17.6 pF keeps the gate at 0.8 of a VOUT step
XCG2 gate vout cap_cmim w=30u l=30u
XCG3 gate vout cap_cmim w=30u l=30u
XCG4 gate vout cap_cmim w=30u l=30u
XCG5 gate vout cap_cmim w=30u l=30u
XCG6 gate vout cap_cmim w=30u l=30u
XCG7 gate vout cap_cmim w=30u l=30u
XCG8 gate vout cap_cmim w=30u l=30u
XCG9 gate vout cap_cmim w=30u l=30u
XCG10 gate vout cap_cmim w=30u l=30u
XCG11 gate vout cap_cmim w=30u l=30u
XCG12 gate vout cap_cmim w=30u l=30u
XCG13 gate vout cap_cmim w=30u l=30u

* FEEDFORWARD TO THE TRTE INPUT
XCT trte_in vout cap_cmim w=18u l=18u    ; 0.5 pF, a 1 V/us edge adds half a balanced copy

.ends fs_comp
