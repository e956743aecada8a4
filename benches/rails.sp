* rails: supply and crowbar current of line_driver with vin swept from vmid to each rail into the load
* The bias current comes from a supply of its own, so i(vdd) holds no part of it. Each ibias point
* sweeps vin in 5 mV steps from vmid down to vss and from vmid up to vdd, and prints the supply
* current at the rail, the greatest supply current over the half and the greatest current of the
* output device that must be off in that half (MP on the falling half, MN on the rising half).
* rail_supply_ma and rail_crowbar_ma are the greatest over every swept point and ibias.
.param ibias_ua=7.5
Vdd vdd 0 {vdd}
Vmid vmid 0 {vdd/2}
Vin vin 0 {vdd/2}
Vib vib 0 {vdd}
Iib vib ibias {ibias_ua*1u}
Xdut vdd 0 vin vout vout vout vmid ibias line_driver
Rload vout vmid {rload}

* every sweep starts from the converged operating point at vmid, as in the dc bench
* A shunt of 1 Tohm is placed on every node, because a driver that turns both output devices on
* (the committed netlist at ss and -40 C) otherwise falls back on a transient op and can abort
* the sweep. It moves no figure by more than 0.1 uA.
.option itl2=500 rshunt=1e12

.control
* fingers of the output pair, as the description draws it
set mn_fingers = 20
set mp_fingers = 60

set supplies = ( )
set crowbars = ( )
foreach ib 5.6 7.5 9.4
  alterparam ibias_ua = $ib
  reset

  * A dc sweep keeps device currents only when they are saved by name, and a reset drops the
  * saves, so every finger of MN and MP (XMN_1 to XMN_20) is saved again after it. A finger
  * missing from the driver leaves its vector empty, and the deck fails on it below rather
  * than printing a partial sum.
  save all
  let finger = 1
  while finger le $mn_fingers
    save @n.xdut.xout.xmn_{$&finger}.nsg13_hv_nmos[ids]
    let finger = finger + 1
  end
  let finger = 1
  while finger le $mp_fingers
    save @n.xdut.xout.xmp_{$&finger}.nsg13_hv_pmos[ids]
    let finger = finger + 1
  end

  op
  echo "point: ibias $ib uA"
  let top = v(vdd)
  let middle = v(vmid)
  set top_v = "$&top"
  set middle_v = "$&middle"

  * falling half
  dc vin $middle_v 0 -5m
  let last = length(v(vin)) - 1
  if abs(v(vin)[last]) gt 1m
    echo "Error: the falling sweep stops short of vss"
    quit 1
  end
  * the kit gives ids of both devices as a positive current when they conduct
  let supply = -i(vdd) * 1e3
  let crowbar = 0
  let fingers_read = 0
  let finger = 1
  while finger le $mp_fingers
    set probe = @n.xdut.xout.xmp_{$&finger}.nsg13_hv_pmos[ids]
    let crowbar = crowbar + $probe * 1e3
    let fingers_read = fingers_read + 1 + 0 * $probe
    let finger = finger + 1
  end
  if fingers_read ne $mp_fingers
    echo "Error: $&fingers_read of the $mp_fingers fingers of MP were read"
    quit 1
  end
  let supply_vss_ma = supply[last]
  let supply_falling_ma = vecmax(supply)
  let crowbar_falling_ma = vecmax(crowbar)
  print supply_vss_ma supply_falling_ma crowbar_falling_ma
  set supplies = ( $supplies $&supply_falling_ma )
  set crowbars = ( $crowbars $&crowbar_falling_ma )

  * rising half
  dc vin $middle_v $top_v 5m
  let last = length(v(vin)) - 1
  if abs(v(vin)[last] - $top_v) gt 1m
    echo "Error: the rising sweep stops short of vdd"
    quit 1
  end
  let supply = -i(vdd) * 1e3
  let crowbar = 0
  let fingers_read = 0
  let finger = 1
  while finger le $mn_fingers
    set probe = @n.xdut.xout.xmn_{$&finger}.nsg13_hv_nmos[ids]
    let crowbar = crowbar + $probe * 1e3
    let fingers_read = fingers_read + 1 + 0 * $probe
    let finger = finger + 1
  end
  if fingers_read ne $mn_fingers
    echo "Error: $&fingers_read of the $mn_fingers fingers of MN were read"
    quit 1
  end
  let supply_vdd_ma = supply[last]
  let supply_rising_ma = vecmax(supply)
  let crowbar_rising_ma = vecmax(crowbar)
  print supply_vdd_ma supply_rising_ma crowbar_rising_ma
  set supplies = ( $supplies $&supply_rising_ma )
  set crowbars = ( $crowbars $&crowbar_rising_ma )
end

compose all_supplies values $supplies
compose all_crowbars values $crowbars
let rail_supply_ma = vecmax(all_supplies)
let rail_crowbar_ma = vecmax(all_crowbars)
print rail_supply_ma rail_crowbar_ma
.endc
.end
