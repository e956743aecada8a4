* line_driver stand-in for the spread bench, with the gates of the output pair held and the devices of the iq stand-in
.include standin_iq_devices.spice
.subckt line_driver vdd vss vin vout fb_n fb_p vmid ibias
Vsense ibias sense 0
Rsense sense vss 10k
Eout vout vss vin vss 1

* gates of the output pair, as inside the devices' own subcircuit
Vgate_n gate_n vss 0.9
Vgate_p vdd gate_p 1.3

Xen vss standin_lead_n
Xep vss standin_lead_p
Xout vss standin_output
.ends line_driver
