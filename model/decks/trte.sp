model block: fs_trte gate and sink currents against its input current
Vin vin 0 {vin}
Ibias 0 ibias 100n
Ven en 0 {vin}
Xbias vin 0 ibias en enable disable nbias pbias fs_bias
Iin 0 trte_in 1u
Vsg vin gate 0.6
Vout vout 0 1.25
Vmn vout sink 0
Xtrte vin 0 sink gate trte_in nbias pbias disable mng fs_trte

.control
set num_threads=1
dc iin 0 4u 0.04u vsg 0 1.6 0.1
write trte.raw i(vsg) i(vmn)
.endc
.end
