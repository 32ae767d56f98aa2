fs_limit block bench: threshold, pull-up gain and ceiling, load on pbias

* SUPPLY
Vin vin 0 {vdd}

* BIAS
Ibias 0 ibias 100n
Rbias ibias 0 1g
Cbias ibias 0 0.5p
Ven en_source 0 {vdd}
Ren en_source en 1k
XBIAS vin 0 ibias en enable disable nbias pbias_bias fs_bias
Vpbias pbias_bias pbias dc 0 ac 1

* PASS DEVICE
* The gate is driven from vin and takes the pull-up's current, and vout is held at its
* regulated level, so the sweep walks the sensed current through the threshold.
Vsg vin gate 0.6
Vout vout 0 1.2
Xpass vin gate pass_out sense_pass fs_pass
Vpass pass_out vout 0
Vsense sense_pass sense 0

XDUT vin 0 vout gate sense nbias pbias disable tap fs_limit
Vtap tap 0 0.4

.control
op
ac lin 1 100k 100k
let pbias_cap_ff = -imag(i(vpbias)) / (2 * pi * 100e3) * 1e15
echo "pbias_cap_ff = $&pbias_cap_ff"
destroy all
dc vsg 0.4 1.6 2m
write limit_block.raw v(vout) v(sense) i(vsense) i(vsg) i(vpass)
.endc
.end
