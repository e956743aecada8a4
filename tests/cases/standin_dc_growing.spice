* line_driver stand-in for the dc bench, whose high clip moves out as ibias grows
.subckt line_driver vdd vss vin vout fb_n fb_p vmid ibias
Rsupply vdd vss 10k
Vsense ibias sense 0
Rsense sense vss 10k

* clip 0.7 V below vmid and 0.3 V + 13 kohm * ibias above it
Bout vout vss v = max(min(v(vin), v(vmid) + 0.3 + 13k * i(Vsense)), v(vmid) - 0.7)
.ends line_driver
