fs_comp block bench: Cc and Rz from the gate-to-vout admittance

* DRIVE
Vdrive drive 0 dc 1.2 ac 1
Rdrive drive vout 1k
Vgate gate_src 0 0.6
Vgm gate_src gate 0
Vtrte trte_src 0 0.55
Rtrte trte_src trte_in 1meg

XDUT vout gate trte_in 0 fs_comp

* DESIGN VALUE
* Nine kit units at the same corner, the Cc of the schematic.
Vref reference 0 0
XREF1 reference vout cap_cmim w=30u l=30u
XREF2 reference vout cap_cmim w=30u l=30u
XREF3 reference vout cap_cmim w=30u l=30u
XREF4 reference vout cap_cmim w=30u l=30u
XREF5 reference vout cap_cmim w=30u l=30u
XREF6 reference vout cap_cmim w=30u l=30u
XREF7 reference vout cap_cmim w=30u l=30u
XREF8 reference vout cap_cmim w=30u l=30u
XREF9 reference vout cap_cmim w=30u l=30u

.control
* TWO FREQUENCIES
* The Cc branch (Cc in series with Rz) alone has a real part, w^2 tau Cc / (1 + w^2 tau^2)
* with tau = Rz Cc, so its value at 10 kHz and 1 MHz gives tau, then Cc and Rz. Cff_g and the
* wiring between gate and vout only add to the imaginary part.
ac lin 1 10k 10k
let w1 = 2 * pi * real(frequency)
let y1 = -i(vgm) / v(vout)
let a1 = real(y1) / w1^2
let reference = imag(i(vref) / v(vout)) / w1
ac lin 1 1meg 1meg
let w2 = 2 * pi * real(frequency)
let a2 = real(-i(vgm) / v(vout)) / w2^2
let ratio = ac1.a1 / a2
let tau = sqrt((ratio - 1) / (w2^2 - ratio * ac1.w1^2))
let cc = ac1.a1 * (1 + ac1.w1^2 * tau^2) / tau
let cc_pf = 1e12 * cc
let rz_kohm = 1e-3 * tau / cc
let cffg_pf = 1e12 * (imag(ac1.y1) / ac1.w1 - cc / (1 + ac1.w1^2 * tau^2))
let cc_design_pf = 1e12 * ac1.reference
let cc_ratio = cc_pf / cc_design_pf
echo "cc_pf = $&cc_pf"
echo "rz_kohm = $&rz_kohm"
echo "cffg_pf = $&cffg_pf"
echo "cc_design_pf = $&cc_design_pf"
echo "cc_ratio = $&cc_ratio"
.endc

.end
