* line_driver stand-in for the thd bench whose output stays at vmid
.subckt line_driver vdd vss vin vout fb_n fb_p vmid ibias
Rsupply vdd vss 10k
Rbias ibias vss 10k
Bout vout vss v = v(vmid)
.ends line_driver
