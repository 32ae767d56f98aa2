fs_trte block bench

* SUPPLY
Vsup vsup 0 {vdd}
Vvin vsup vin 0

* BIAS
* fs_bias feeds pbias, nbias and disable, so the thresholds and their spread are those of
* the pbias that fs_trte gets in the regulator. Its own supply current is left out of ivin.
Ibias 0 ibias 100n
Rbias ibias 0 1g
Cbias ibias 0 0.5p
Ven en_src 0 {vdd}
Ren en_src en 1k
XBIAS vsup 0 ibias en enable disable nbias pbias fs_bias

* OTA TAIL
* The thresholds are read as multiples of the balanced copy that this bias gives, a quarter
* of the OTA tail's current, because the tail and pbias share the nbias diode and its
* mismatch cancels in the ratio as it does in the regulator.
Vtail tail 0 0.3
XLTAIL tail nbias 0 0 sg13_hv_nmos w=40u l=2u ng=40 as=7.9p ad=7.6p ps=57.8u pd=55.2u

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

XDUT vin 0 vout gate copy nbias pbias disable mng fs_trte

.save v(vsup) v(xdut.hi) v(xdut.hs) v(xdut.lo) i(vvin) i(vcopy) i(vgm) i(vmn) i(vtail)
.control
tran 20n 40u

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
* excess in the sink comparator's diode. The ramp runs from 0.2 to 2.2 uA, so a
* comparator that never switches reads one of those ends and fails its row.
alter @icopy[pwl] = [ 0 0.2u 20u 0.2u 420u 2.2u ]
tran 400n 420u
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
let copy_balanced = -mean(i(vtail)[0,n-2] * start) / mean(start) / 4
let copy_balanced_ua = 1e6 * copy_balanced
echo "copy_balanced_ua = $&copy_balanced_ua"
let thr_high_ratio = (copy_start + mean(ramp * dcopy * (1 - above(imn0, imn1, 1u))) * length(t)) / copy_balanced
let thr_pullup_ratio = (copy_start + mean(ramp * dcopy * (1 - above(ipu0, ipu1, 1u))) * length(t)) / copy_balanced
let thr_low_ratio = (copy_start + mean(ramp * dcopy * above(lo0, lo1, half)) * length(t)) / copy_balanced
echo "thr_high_ratio = $&thr_high_ratio"
echo "thr_pullup_ratio = $&thr_pullup_ratio"
echo "thr_low_ratio = $&thr_low_ratio"
.endc

.end
