funnel-sink short applied and removed, then a 40 Ohm load, both in limit
.include cells/funnel_sink.spice

* SUPPLY AND REFERENCES
Vin vin 0 {vdd}
Vref vref_source 0 1.0
Rref vref_source vref 10k
Cref vref 0 1p
Ibias 0 ibias 100n
Rbias ibias 0 1G
Cbias ibias 0 0.5p
Ven en_source 0 pwl(0 0 1u 0 1.1u {vdd})
Ren en_source en 1k

* REGULATOR
Xdut vin 0 vout vref ibias en funnel_sink

* LOADS
* Each load is a conductance ramped in 1 us. The short is 0.1 Ohm and the heavy load 40 Ohm,
* beside 10 uA of remaining load.
Vload vout load 0
Rrest load 0 120k
Vshort short 0 pwl(0 0 120u 0 121u 10 180u 10 181u 0)
Bshort load 0 i = v(short) * v(load)
Vheavy heavy 0 pwl(0 0 230u 0 231u 25m)
Bheavy load 0 i = v(heavy) * v(load)

.save v(vout) i(vload) v(short) v(heavy)

.control
tran 10n 290u 0 20n
write limit_short.raw
.endc
.end
