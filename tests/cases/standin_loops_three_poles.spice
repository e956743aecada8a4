* line_driver stand-in for the loop benches, with two loops of three poles that pass -180 degrees
* Each loop is on at vmid and on its own side of it, and off 0.25 V past vmid on the other side,
* as a loaded peak turns the other output device off.
.subckt line_driver vdd vss vin vout fb_n fb_p vmid ibias
Rsupply vdd vss 10k
Rbias ibias vss 10k

* loop through MN, gain 1000, poles at 1.59 MHz, 15.9 MHz and 15.9 MHz
Bn1 n1 vss V = 1000 * (v(vin) - v(fb_n)) * (v(vin) < v(vmid) + 0.25 ? 1 : 0)
Rn1 n1 n2 1k
Cn1 n2 vss 100p
En2 n3 vss n2 vss 1
Rn2 n3 n4 1k
Cn2 n4 vss 10p
En3 n5 vss n4 vss 1
Rn3 n5 n6 1k
Cn3 n6 vss 10p

* loop through MP, gain 400, same poles
Bp1 p1 vss V = 400 * (v(vin) - v(fb_p)) * (v(vin) > v(vmid) - 0.25 ? 1 : 0)
Rp1 p1 p2 1k
Cp1 p2 vss 100p
Ep2 p3 vss p2 vss 1
Rp2 p3 p4 1k
Cp2 p4 vss 10p
Ep3 p5 vss p4 vss 1
Rp3 p5 p6 1k
Cp3 p6 vss 10p

* output, with the feedback gates as small capacitors, so that double injection sees a
* current into each
Eout drive sum n6 vss 1
Esum sum vmid p6 vss 1
Rout drive vout 1m
Cgate_n fb_n vss 1p
Cgate_p fb_p vss 1p
.ends line_driver
