model block: fs_ota output and copy currents
Vin vin 0 {vin}
Ibias 0 ibias 100n
Ven en 0 {vin}
Xbias vin 0 ibias en enable disable nbias pbias fs_bias
Vref vref 0 1.0
Vfb vfb 0 1.0
Vsg vin gate 0.6
Xota vin 0 vref vfb nbias disable gate copy fs_ota

* TRTE INPUT REPLICA
Vcopy copy copyload 0
XMload copyload copyload 0 0 sg13_hv_nmos w=3u l=6u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u

.control
set num_threads=1
dc vfb 0.7 1.3 0.004 vsg 0 1.6 0.05
write ota.raw i(vsg) i(vcopy)
.endc
.end
