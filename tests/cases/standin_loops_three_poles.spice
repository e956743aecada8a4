* line_driver stand-in for the loop benches, with two loops of three poles that pass -180 degrees
.subckt line_driver vdd vss vin vout fb_n fb_p vmid ibias
Rsupply vdd vss 10k
Rbias ibias vss 10k

* loop through MN, gain 1000, poles at 1.59 MHz, 15.9 MHz and 15.9 MHz
En1 n1 vss vin fb_n 1000
Rn1 n1 n2 1k
Cn1 n2 vss 100p
En2 n3 vss n2 vss 1
Rn2 n3 n4 1k
Cn2 n4 vss 10p
En3 n5 vss n4 vss 1
Rn3 n5 n6 1k
Cn3 n6 vss 10p

* loop through MP, gain 400, same poles
Ep1 p1 vss vin fb_p 400
Rp1 p1 p2 1k
Cp1 p2 vss 100p
Ep2 p3 vss p2 vss 1
Rp2 p3 p4 1k
Cp2 p4 vss 10p
Ep3 p5 vss p4 vss 1
Rp3 p5 p6 1k
Cp3 p6 vss 10p

* output
Eout vout sum n6 vss 1
Esum sum vmid p6 vss 1
.ends line_driver
