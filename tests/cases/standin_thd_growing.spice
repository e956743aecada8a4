* line_driver stand-in for the thd bench, a cubic transfer whose second-order term grows with ibias
.subckt line_driver vdd vss vin vout fb_n fb_p vmid ibias
Rsupply vdd vss 10k
Vsense ibias sense 0
Rsense sense vss 10k

* x + a2 x^2 + a3 x^3 about vmid, written as products because ngspice raises |x| to a power;
* a2 = 0.08 / V at 7.5 uA in proportion to ibias, a3 = 0.1 / V^2
Bout vout vss v = v(vmid) + (v(vin) - v(vmid)) + 0.08 * i(Vsense) / 7.5u * (v(vin) - v(vmid)) * (v(vin) - v(vmid)) + 0.1 * (v(vin) - v(vmid)) * (v(vin) - v(vmid)) * (v(vin) - v(vmid))
.ends line_driver
