fs_floor block bench: threshold, gain and clamp of the pass-current floor, and its preset

* SUPPLY
Vin vin 0 {vdd}

* BIAS
Ibias 0 ibias 100n
Rbias ibias 0 1g
Cbias ibias 0 0.5p
Ven en_source 0 {vdd}
Ren en_source en 1k
XBIAS vin 0 ibias en enable disable nbias pbias fs_bias

* PASS DEVICE AND SENSE CHAIN
* vout is held at its regulated level and the pass gate is swept, so the floor sees the
* pass current through the sense finger and fs_limit's mirror as in the regulator.
Vsg vin gate 0.6
Vout vout 0 1.2
Xpass vin gate pass_out sense fs_pass
Vpass pass_out vout 0
XLIMIT vin 0 vout gate sense nbias pbias disable tap fs_limit

* FLOOR
* MN's gate is driven as fs_trte drives it, through its diode finger: a current into a
* diode of MN's geometry.
Vmng_source mng_source 0 pwl(0 0 20u 0 20.1u 2 22u 2 22.1u 0)
Rmng mng_source mng_drive 1meg
Xdiode mng_drive mng_drive 0 0 sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Vmng mng_drive mng 0
XDUT vin 0 floor tap mng nbias pbias disable fs_floor
Vfloor vout floor 0

.control
* The sweep runs down from the pass device fully on, because at VSG 0 the first operating
* point was found once with the floor off, a point that breaks KCL at the floor diode.
dc vsg 0.7 0 -0.5m
write floor_block.raw i(vpass) i(vfloor) v(tap)
destroy all

* PRESET
* The pass current starts well above the threshold, so the floor is off. At 20 us the pass
* gate is taken to vin and MN's gate carries about 1.4 uA a finger for 2 us, as in a release.
alter @vsg[pwl] = [ 0 0.7 20u 0.7 20.1u 0 ]
tran 20n 60u
write floor_preset.raw i(vpass) i(vfloor) v(tap) v(mng)
.endc
.end
