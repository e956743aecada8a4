* line_driver stand-in for the step bench, one pole that is slower on a rising output and
* slower still as ibias grows
.subckt line_driver vdd vss vin vout fb_n fb_p vmid ibias
Rsupply vdd vss 10k
Vsense ibias sense 0
Rsense sense vss 10k

* 1 pF charged through 1 pF / tau: tau = 5 ns * ibias / 7.5 uA rising, 3 ns falling
Cpole pole vss 1p
Bcharge vss pole i = (v(vin) - v(pole)) * (v(vin) > v(pole) ? 1p / (5n * i(Vsense) / 7.5u) : 1p / 3n)
Bout vout vss v = v(pole)
.ends line_driver
