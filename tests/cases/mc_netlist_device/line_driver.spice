* line_driver: a cut of the built netlist with one instance per device
.include error_amp_n.spice
.include output_pair.spice
.subckt line_driver vdd vss vin vout fb_n fb_p vmid ibias
Xen vdd vss vin fb_n gate_n ref_n vbias1 vout error_amp_n
Xout vout gate_n gate_p vdd vss output_pair
.ends line_driver
