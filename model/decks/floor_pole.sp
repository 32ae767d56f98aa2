model block: fs_floor pole at its no-load operating point
* As benches/blocks/fs_floor.sp: the pass device and fs_limit's sense chain feed the floor,
* vout is held at its regulated level and MN's gate rests at vss. The pass gate sits where
* the pass current carries the divider and the floor's sink, and an ac drive on it gives the
* floor's sink against the pass current.
Vin vin 0 {vin}
Ibias 0 ibias 100n
Rbias ibias 0 1g
Cbias ibias 0 0.5p
Ven en 0 {vin}
XBIAS vin 0 ibias en enable disable nbias pbias fs_bias
Vsg vin gate dc {vsg} ac 1
Vout vout 0 1.2
Xpass vin gate pass_out sense fs_pass
Vpass pass_out vout 0
XLIMIT vin 0 vout gate sense nbias pbias disable tap fs_limit
Vmng mng 0 0
XDUT vin 0 floor tap mng nbias pbias disable fs_floor
Vfloor vout floor 0

.control
set num_threads=1
ac dec 20 10 10meg
write floor_pole.raw i(vpass) i(vfloor)
.endc
.end
