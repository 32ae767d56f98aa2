model block: fs_pass drain current and gate capacitance
Vin vin 0 3.3
Vsg vin gate 0.5
Vsd vin vout 0.5
* The sense finger's drain is tied to vout, where fs_limit holds it.
Xpass vin gate vout vout fs_pass

.control
set num_threads=1
dc vsg 0 1.6 0.02 vsd 0 2.1 0.02
write pass_dc.raw i(vsd)

* GATE CAPACITANCE
* Cgg is taken with vout held 0.6 V below vin and Cgd from the gate current when vout
* alone is driven. The drain current is not used for Cgd, because gm times the phase of
* the gate wiring swamps it.
alter vsd dc = 0.6
foreach value 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6
  alter vsg dc = $value
  alter vsg acmag = 1
  alter vsd acmag = 0
  ac lin 1 100k 100k
  let cgg = abs(imag(i(vsg))) / (2 * pi * 100e3)
  set cgg_text = "$&cgg"
  alter vsg acmag = 0
  alter vsd acmag = 1
  ac lin 1 100k 100k
  let cgd = abs(imag(i(vsg))) / (2 * pi * 100e3)
  echo "pass_ac $value $cgg_text $&cgd"
  destroy all
end
.endc
.end
