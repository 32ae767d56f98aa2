fs_trte block bench

* SUPPLY
Vsup vsup 0 {vdd}
Vvin vsup vin 0

* BIAS FIXTURE
* The 0.5 uA mirror has a regulated cascode that holds its drain at nbias, so pbias is
* exactly 5 nbias units at every VIN. The fixture carries no mismatch (mm_ok=0), so
* that a mismatch run samples the cell alone.
Ibias 0 nbias 100n
Rbias nbias 0 1g
Cbias nbias 0 0.5p
XBN nbias nbias 0 0 sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u mm_ok=0
XBM mirror nbias 0 0 sg13_hv_nmos w=5u l=2u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u mm_ok=0
XBC pbias cascode mirror 0 sg13_hv_nmos w=5u l=2u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u mm_ok=0
Bcascode cascode 0 v = min(v(vsup), max(0, 100 * (v(nbias) - v(mirror))))
XBP pbias pbias vsup vsup sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok=0

* COPY CURRENT
Icopy vsup copy_src pwl(0 1u 20u 1u 20.01u 3u 25u 3u 25.01u 1u 30u 1u 30.01u 0 40u 0)
Rcopy vsup copy_src 1g
Ccopy vsup copy_src 0.5p
Vcopy copy_src copy 0

* LOADS
Vgate vsup gate_src 0.6
Vgm gate_src gate 0
Vout vout_src 0 1.2
Vmn vout_src vout 0
Cfft vout copy 0.5p
Vdisable disable_src 0 0
Rdisable disable_src disable 1k

XDUT vin 0 vout gate copy nbias pbias disable fs_trte

.save v(vsup) v(xdut.hi) v(xdut.hs) v(xdut.lo) i(vvin) i(vcopy) i(vgm) i(vmn)
.control
tran 5n 40u

* INTERVALS
* Every figure is a sum over the intervals of the time grid, with crossings
* interpolated inside an interval.
define clip(r) (abs(r) - abs(r - 1) + 1) / 2
define low(a, b) (a + b - abs(a - b)) / 2
define high(a, b) (a + b + abs(a - b)) / 2
define above(a, b, h) clip((high(a, b) - h) / (high(a, b) - low(a, b) + 1e-30))
let n = length(time)
let t = time[0,n-2]
let dt = time[1,n-1] - time[0,n-2]
let rest = (t ge 10u) * (t lt 20u) * dt
let fired = (t ge 20u) * (t lt 25u) * dt
let released = (t ge 25u) * (t lt 30u) * dt
let upfired = (t ge 24u) * (t lt 25u) * dt
let lowfired = (t ge 34u) * (t lt 35u) * dt

* SIGNALS
let imn0 = i(vmn)[0,n-2]
let imn1 = i(vmn)[1,n-1]
let imn = (imn0 + imn1) / 2
let ivin = (i(vvin)[0,n-2] + i(vvin)[1,n-1]) / 2
let igate = (i(vgm)[0,n-2] + i(vgm)[1,n-1]) / 2

* FIGURES
let imn_rest_na = 1e9 * mean(imn * rest) / mean(rest)
let ivin_rest_ua = 1e6 * mean(ivin * rest) / mean(rest)
let peak = vecmax(imn1 * (fired gt 0))
let imn_peak_ua = 1e6 * peak
let ton_ns = 1e9 * mean(fired * (1 - above(imn0, imn1, peak / 2))) * length(t)
let toff_ns = 1e9 * mean(released * above(imn0, imn1, peak / 10)) * length(t)
let ipu_ua = -1e6 * mean(igate * upfired) / mean(upfired)
let ipd_ua = 1e6 * mean(igate * lowfired) / mean(lowfired)
echo "imn_rest_na = $&imn_rest_na"
echo "imn_peak_ua = $&imn_peak_ua"
echo "ton_ns = $&ton_ns"
echo "toff_ns = $&toff_ns"
echo "ipu_ua = $&ipu_ua"
echo "ipd_ua = $&ipd_ua"
echo "ivin_rest_ua = $&ivin_rest_ua"

* THRESHOLD RAMP
* The copy ramps at 5 nA/us, slow enough that the comparators lag by under 1%. The high
* threshold is the copy at which MN reaches 1 uA (and the pull-up 1 uA), about 2 nA of
* excess in the sink comparator's diode.
alter @icopy[pwl] = [ 0 0 20u 0 820u 4u ]
tran 50n 820u
let n = length(time)
let t = time[0,n-2]
let dt = time[1,n-1] - time[0,n-2]
let start = (t ge 19u) * (t lt 20u) * dt
let ramp = t ge 20u
let half = v(vsup)[0] / 2
let icopy = (i(vcopy)[0,n-2] + i(vcopy)[1,n-1]) / 2
let dcopy = i(vcopy)[1,n-1] - i(vcopy)[0,n-2]
let imn0 = i(vmn)[0,n-2]
let imn1 = i(vmn)[1,n-1]
let ipu0 = -i(vgm)[0,n-2]
let ipu1 = -i(vgm)[1,n-1]
let lo0 = v(xdut.lo)[0,n-2]
let lo1 = v(xdut.lo)[1,n-1]
let copy_start = mean(icopy * start) / mean(start)
let thr_high_ratio = 1e6 * (copy_start + mean(ramp * dcopy * (1 - above(imn0, imn1, 1u))) * length(t))
let thr_pullup_ratio = 1e6 * (copy_start + mean(ramp * dcopy * (1 - above(ipu0, ipu1, 1u))) * length(t))
let thr_low_ratio = 1e6 * (copy_start + mean(ramp * dcopy * above(lo0, lo1, half)) * length(t))
echo "thr_high_ratio = $&thr_high_ratio"
echo "thr_pullup_ratio = $&thr_pullup_ratio"
echo "thr_low_ratio = $&thr_low_ratio"
.endc

.end
