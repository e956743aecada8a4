* line_driver stand-in for the iq bench, drawing 1.5 mA from vdd less 40 times ibias
.include standin_iq_devices.spice
.subckt line_driver vdd vss vin vout fb_n fb_p vmid ibias
Vsense ibias sense 0
Rsense sense vss 10k
Eout vout vss vin vss 1

* supply current
Rquiescent vdd vss 2.2k
Fbias vss vdd Vsense 40

Xen vss standin_lead_n
Xep vss standin_lead_p
Xout vss standin_output
.ends line_driver
