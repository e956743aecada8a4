* line_driver stand-in for the loop benches with the output inverted, so both loops are positive feedback
.subckt line_driver vdd vss vin vout fb_n fb_p vmid ibias
Rsupply vdd vss 10k
Rbias ibias vss 10k

* loop through MN, gain 60, poles at 1.59 MHz and 159 MHz
En1 n1 vss vin fb_n 60
Rn1 n1 n2 1k
Cn1 n2 vss 100p
En2 n3 vss n2 vss 1
Rn2 n3 n4 1k
Cn2 n4 vss 1p

* loop through MP, gain 24, same poles
Ep1 p1 vss vin fb_p 24
Rp1 p1 p2 1k
Cp1 p2 vss 100p
Ep2 p3 vss p2 vss 1
Rp2 p3 p4 1k
Cp2 p4 vss 1p

* output
Eout vout sum n4 vss -1
Esum sum vmid p4 vss -1
.ends line_driver
