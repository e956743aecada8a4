* line_driver stand-in for loop_p with a loaded break: the output has 20 ohm and each feedback gate
* is 20 pF, so a reading that drops the current injection or holds fb_n moves the margin by degrees
.subckt line_driver vdd vss vin vout fb_n fb_p vmid ibias
Rsupply vdd vss 10k
Rbias ibias vss 10k

* loop through MP, gain 24, poles at 1.59 MHz and 159 MHz
Ep1 p1 vss vin fb_p 24
Rp1 p1 p2 1k
Cp1 p2 vss 100p
Ep2 p3 vss p2 vss 1
Rp2 p3 p4 1k
Cp2 p4 vss 1p

* output and gates
Eout drive vmid p4 vss 1
Rout drive vout 20
Cgate_n fb_n vss 20p
Cgate_p fb_p vss 20p
.ends line_driver
