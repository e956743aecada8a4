* line_driver stand-in for the loop benches, with two loops of two poles, the first of them low
* The test sets low_pole_c, the capacitor of the first pole (100n puts it at 1.59 kHz).
.subckt line_driver vdd vss vin vout fb_n fb_p vmid ibias
Rsupply vdd vss 10k
Rbias ibias vss 10k

* loop through MN, gain 1000, poles at 1 / (2 pi 1k low_pole_c) and 1.59 MHz
En1 n1 vss vin fb_n 1000
Rn1 n1 n2 1k
Cn1 n2 vss {low_pole_c}
En2 n3 vss n2 vss 1
Rn2 n3 n4 1k
Cn2 n4 vss 100p

* loop through MP, gain 400, same poles
Ep1 p1 vss vin fb_p 400
Rp1 p1 p2 1k
Cp1 p2 vss {low_pole_c}
Ep2 p3 vss p2 vss 1
Rp2 p3 p4 1k
Cp2 p4 vss 100p

* output
Eout vout sum n4 vss 1
Esum sum vmid p4 vss 1
.ends line_driver
