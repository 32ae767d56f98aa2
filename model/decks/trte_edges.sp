model block: fs_trte response to steps of its input current
Vin vin 0 {vin}
Ibias 0 ibias 100n
Ven en 0 {vin}
Xbias vin 0 ibias en enable disable nbias pbias fs_bias
Iin 0 trte_in pwl(0 {rest} 5u {rest} 5.01u {high} 10u {high} 10.01u {rest} 15u {rest} 15.01u 0 20u 0 20.01u {rest} 25u {rest})
Vsg vin gate {vsg}
Vout vout 0 1.25
Vmn vout sink 0
Xtrte vin 0 sink gate trte_in nbias pbias disable mng fs_trte
* In the regulator MN's gate also drives the floor's preset, so fs_floor hangs on mng here
* too. Its sink goes to a source of its own, and its tap is left to the floor alone.
Xfloor vin 0 floor tap mng nbias pbias disable fs_floor
Vfloor floor 0 1.25

.control
set num_threads=1
tran 5n 25u 0 5n
write trte_edges.raw i(vsg) i(vmn)
.endc
.end
