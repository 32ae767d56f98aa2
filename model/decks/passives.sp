model block: fs_comp, fs_cout and fs_divider
Vout vout 0 dc 1.2 ac 1
Vgate gate 0 dc 0.6
Vtrte trte_in 0 dc 0.75
Xcomp vout gate trte_in 0 fs_comp
Vcout vout cout_top 0
Xcout cout_top 0 fs_cout
Vdiv vout div_top 0
Xdiv div_top vfb 0 fs_divider

.control
set num_threads=1
op
let beta = v(vfb) / v(vout)
let rdiv = v(vout) / i(vdiv)
echo "passive beta $&beta"
echo "passive rdiv $&rdiv"

* VOUT DRIVEN
ac lin 1 10k 10k
let cgate_low = imag(i(vgate)) / (2 * pi * 10e3)
let ctrte = imag(i(vtrte)) / (2 * pi * 10e3)
let cout = imag(i(vcout)) / (2 * pi * 10e3)
echo "passive cgate_low $&cgate_low"
echo "passive ctrte $&ctrte"
echo "passive cout $&cout"
ac lin 1 100meg 100meg
let cgate_high = imag(i(vgate)) / (2 * pi * 100e6)
let gz = real(i(vgate))
echo "passive cgate_high $&cgate_high"
echo "passive gz $&gz"

* GATE DRIVEN
alter vout acmag = 0
alter vgate acmag = 1
ac lin 1 10k 10k
let cgate_total = -imag(i(vgate)) / (2 * pi * 10e3)
echo "passive cgate_total $&cgate_total"
.endc
.end
