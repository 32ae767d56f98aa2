funnel-sink line steps, VIN 1.8 V to 3.3 V and back with 1 us edges at 1 mA, then up again after 10 us
.include cells/funnel_sink.spice

* SUPPLY AND REFERENCES
Vin vin 0 pwl(0 1.8 100u 1.8 101u 3.3 160u 3.3 161u 1.8 171u 1.8 172u 3.3)
Vref vref_source 0 1.0
Rref vref_source vref 10k
Cref vref 0 1p
Ibias 0 ibias 100n
Rbias ibias 0 1G
Cbias ibias 0 0.5p
Ven en_source 0 pwl(0 0 1u 0 1.1u 1.8)
Ren en_source en 1k

* REGULATOR
Xdut vin 0 vout vref ibias en funnel_sink

* LOAD
Vload vout load 0
Rload load 0 1.2k

.save v(vin) v(vout) v(xdut.gate)

.control
tran 10n 230u 0 10n
write line.raw
.endc
.end
