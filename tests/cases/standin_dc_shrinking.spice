* line_driver stand-in for the dc bench, whose low clip moves in as ibias grows
.subckt line_driver vdd vss vin vout fb_n fb_p vmid ibias
Rsupply vdd vss 10k
Vsense ibias sense 0
Rsense sense vss 10k

* clip 0.55 V - 13 kohm * ibias below vmid and 0.7 V above it
Bout vout vss v = max(min(v(vin), v(vmid) + 0.7), v(vmid) - 0.55 + 13k * i(Vsense))
.ends line_driver
