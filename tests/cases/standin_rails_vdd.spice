* line_driver stand-in for the rails bench, drawing its greatest supply current at vin = vdd
.include standin_rails_devices.spice
.subckt line_driver vdd vss vin vout fb_n fb_p vmid ibias
Vsense ibias sense 0
Rsense sense vss 10k
Eout vout vss vin vss 1

* vin from vmid as a share of vmid, and an ibias scale falling from 1.25 at 5.6 uA to 0.75 at 9.4 uA
Bshare share vss v = (v(vin, vss) - v(vmid, vss)) / v(vmid, vss)
Bscale scale vss v = 2 - i(Vsense) / 7.5u

* supply 1 mA + 12 mA share^2 above vmid and 1 mA - 4 mA sin(pi share) below it,
* MN 0.5 mA + 6 mA share^2 above vmid and 0.5 mA - 9 mA share below it,
* MP 0.5 mA - 3 mA sin(pi share) below vmid and 0.5 mA + 8 mA share above it,
* each times the ibias scale
Bsupply vdd vss i = 1m * v(scale) * (1 + (v(share) > 0 ? 12 * v(share) * v(share) : -4 * sin(3.14159265358979 * v(share))))
Bmn mn_ma vss v = v(scale) * (0.5 + (v(share) > 0 ? 6 * v(share) * v(share) : -9 * v(share)))
Bmp mp_ma vss v = v(scale) * (0.5 + (v(share) < 0 ? -3 * sin(3.14159265358979 * v(share)) : 8 * v(share)))
Xout vss mn_ma mp_ma standin_rails_output
.ends line_driver
