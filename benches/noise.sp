funnel-sink output noise from 10 Hz to 10 MHz at 1 mA
.include cells/funnel_sink.spice
* KLU gives wrong or no results in .noise, so the sparse solver is asked for.
.options klu=0

* SUPPLY AND REFERENCES
* The reference and the bias current are ideal and their bench resistors noiseless, so the
* figures are the regulator's own noise, with the soft-start filter's 2 MOhm inside it.
* Vref is the input of .noise only for its name: output noise does not depend on it.
Vin vin 0 {vdd}
Vref vref_source 0 dc 1.0 ac 1
Rref vref_source vref 10k noisy=0
Cref vref 0 1p
Ibias 0 ibias 100n
Rbias ibias 0 1G noisy=0
Cbias ibias 0 0.5p
Ren vin en 1k noisy=0

* REGULATOR
Xdut vin 0 vout vref ibias en funnel_sink
* LOAD
* 1 mA, the load of the PSRR row, written in because no row sets iload for this bench.
Iload vout 0 1m

.control
op
let vout_op = v(vout)
echo "vout_op = $&vout_op"
* A failed operating point would give the noise of the wrong circuit, so the run stops
* unless VOUT regulates.
if abs(vout_op - 1.2) gt 0.1
  echo "error: VOUT is $&vout_op V at the operating point, not regulated"
  quit 1
end

* 20 points a decade from 10 Hz put 1 kHz at index 40 and 100 kHz at index 80.
noise v(vout) vref dec 20 10 10meg
setplot noise1
let f_1k = frequency[40]
let f_100k = frequency[80]
if abs(f_1k - 1k) gt 1m
  echo "error: frequency[40] is $&f_1k Hz, not 1 kHz"
  quit 1
end
if abs(f_100k - 100k) gt 0.1
  echo "error: frequency[80] is $&f_100k Hz, not 100 kHz"
  quit 1
end
* A negative noise power (a fully-on switch's thermal noise in some kits) gives nan or a
* density of zero, so every point must be positive.
let density_min = vecmin(onoise_spectrum)
if density_min gt 0
  echo "noise spectrum positive everywhere"
else
  echo "error: the output noise density is $&density_min somewhere, not positive"
  quit 1
end
let density_1k_nv = onoise_spectrum[40] * 1e9
let density_100k_nv = onoise_spectrum[80] * 1e9
let density_10_nv = onoise_spectrum[0] * 1e9
echo "density_10_nv = $&density_10_nv"
echo "density_1k_nv = $&density_1k_nv"
echo "density_100k_nv = $&density_100k_nv"
write noise.raw frequency onoise_spectrum
setplot noise2
let noise_10meg_uv = onoise_total * 1e6
echo "noise_10meg_uv = $&noise_10meg_uv"

* INTEGRATED OUTPUT NOISE, 10 Hz TO 100 kHz
noise v(vout) vref dec 20 10 100k
setplot noise4
let noise_uv = onoise_total * 1e6
if noise_uv gt 0
  echo "noise_uv = $&noise_uv"
else
  echo "error: the integrated output noise is $&noise_uv uV"
  quit 1
end
.endc
.end
