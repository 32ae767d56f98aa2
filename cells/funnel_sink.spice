.subckt funnel_sink vin vss vout vref ibias en
Xbias vin vss ibias en enable disable nbias pbias fs_bias
Xsoft vref vss disable vref_soft vout vin nbias fs_softstart
Xota vin vss vref_soft vfb nbias disable gate trte_in fs_ota
Xtrte vin vss vout gate trte_in nbias pbias disable mng fs_trte
Xcomp vout gate trte_in vss fs_comp
Xpass vin gate vout sense fs_pass
Xlimit vin vss vout gate sense nbias pbias disable tap fs_limit
Xfloor vin vss vout tap mng nbias pbias disable fs_floor
Xdiv vout vfb vss fs_divider
Xcout vout vss fs_cout
.ends funnel_sink
