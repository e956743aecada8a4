* line_driver stand-in for the step bench, one pole that is slower on a falling output and
* slower still as ibias shrinks
.subckt line_driver vdd vss vin vout fb_n fb_p vmid ibias
Rsupply vdd vss 10k
Vsense ibias sense 0
Rsense sense vss 10k

* 1 pF charged through 1 pF / tau: tau = 3 ns rising, 5 ns * 7.5 uA / ibias falling
Cpole pole vss 1p
Bcharge vss pole i = (v(vin) - v(pole)) * (v(vin) > v(pole) ? 1p / 3n : 1p / (5n * 7.5u / i(Vsense)))
Bout vout vss v = v(pole)
.ends line_driver
