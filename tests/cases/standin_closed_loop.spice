* line_driver stand-in for the ac bench, one loop of two poles closed through both feedback gates
* The test sets gain_per_ua, pole_c and rout. The loop gain at DC is gain_per_ua times ibias in uA
* times rload / (rout + rload), one pole is 1 kohm with pole_c, and the other is rout || rload
* with cload, so the load of the deck is part of the loop.
.subckt line_driver vdd vss vin vout fb_n fb_p vmid ibias
Rsupply vdd vss 10k
Vsense ibias sense 0
Rsense sense vss 10k

* error, three parts through fb_n and one through fb_p
Berror error vss v = {gain_per_ua * 1e6} * i(Vsense) * (0.75 * (v(vin) - v(fb_n)) + 0.25 * (v(vin) - v(fb_p)))

* first pole
Rpole error pole 1k
Cpole pole vss {pole_c}

* output
Eout drive vmid pole vss 1
Rout drive vout {rout}
.ends line_driver
