* line_driver stand-in for the dc search of loop_n and loop_p: each loop has the gain loop_gain and
* an input offset loop_offset, both set by the test with .param, so that vout crosses 0.5 V from
* vmid inside or outside the decks' sweep of vin. As in standin_loops.spice, each loop is off 0.25 V
* past vmid on the other side.
.subckt line_driver vdd vss vin vout fb_n fb_p vmid ibias
Rsupply vdd vss 10k
Rbias ibias vss 10k

* loop through MN, poles at 1.59 MHz and 159 MHz
Bn1 n1 vss V = {loop_gain} * (v(vin) - {loop_offset} - v(fb_n)) * (v(vin) < v(vmid) + 0.25 ? 1 : 0)
Rn1 n1 n2 1k
Cn1 n2 vss 100p
En2 n3 vss n2 vss 1
Rn2 n3 n4 1k
Cn2 n4 vss 1p

* loop through MP, same poles
Bp1 p1 vss V = {loop_gain} * (v(vin) + {loop_offset} - v(fb_p)) * (v(vin) > v(vmid) - 0.25 ? 1 : 0)
Rp1 p1 p2 1k
Cp1 p2 vss 100p
Ep2 p3 vss p2 vss 1
Rp2 p3 p4 1k
Cp2 p4 vss 1p

Eout drive sum n4 vss 1
Esum sum vmid p4 vss 1
Rout drive vout 1m
Cgate_n fb_n vss 1p
Cgate_p fb_p vss 1p
.ends line_driver
