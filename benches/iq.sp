* iq: quiescent current of line_driver with vin at vmid and the load on, at each ibias
* The bias current comes from a supply of its own, so i(vdd) holds no part of it. Each point
* prints iq_point_ma, the overdrive of the lead devices MC1 and MC2 (design review D3) and the
* drain currents of MN and MP; iq_ma is the greatest of the three points, printed once so that
* a mismatch sample has one value. Every finger is an instance of its own (XMN_1 to XMN_20),
* so the overdrive is read on the first finger and the drain currents are summed over all.
.param ibias_ua=7.5
Vdd vdd 0 {vdd}
Vmid vmid 0 {vdd/2}
Vin vin 0 {vdd/2}
Vib vib 0 {vdd}
Iib vib ibias {ibias_ua*1u}
Xdut vdd 0 vin vout vout vout vmid ibias line_driver
Rload vout vmid {rload}
Cload vout vmid {cload}

.control
* fingers of the output pair, as the description draws it
set mn_fingers = 20
set mp_fingers = 60

set points = ( )
foreach ib 5.6 7.5 9.4
  alterparam ibias_ua = $ib
  reset
  op
  echo "point: ibias $ib uA"
  let iq_point_ma = -i(vdd) * 1e3
  print iq_point_ma
  set points = ( $points $&iq_point_ma )
  let mc1_overdrive_v = @n.xdut.xen.xmc1_1.nsg13_hv_nmos[vgs] - @n.xdut.xen.xmc1_1.nsg13_hv_nmos[vth]
  * the kit's PMOS reports vgs and vth with the signs of an NMOS
  let mc2_overdrive_v = @n.xdut.xep.xmc2_1.nsg13_hv_pmos[vgs] - @n.xdut.xep.xmc2_1.nsg13_hv_pmos[vth]
  print mc1_overdrive_v mc2_overdrive_v

  * output pair, summed over the fingers
  * A finger missing from the netlist leaves both of its lets undone, so the count of fingers
  * read falls short and the deck quits instead of printing a partial sum.
  let mn_ma = 0
  let fingers_read = 0
  let finger = 1
  while finger le $mn_fingers
    set probe = @n.xdut.xout.xmn_{$&finger}.nsg13_hv_nmos[ids]
    let mn_ma = mn_ma + $probe * 1e3
    let fingers_read = fingers_read + 1 + 0 * $probe
    let finger = finger + 1
  end
  if fingers_read ne $mn_fingers
    echo "Error: $&fingers_read of the $mn_fingers fingers of MN were read"
    quit 1
  end
  let mp_ma = 0
  let fingers_read = 0
  let finger = 1
  while finger le $mp_fingers
    set probe = @n.xdut.xout.xmp_{$&finger}.nsg13_hv_pmos[ids]
    let mp_ma = mp_ma + $probe * 1e3
    let fingers_read = fingers_read + 1 + 0 * $probe
    let finger = finger + 1
  end
  if fingers_read ne $mp_fingers
    echo "Error: $&fingers_read of the $mp_fingers fingers of MP were read"
    quit 1
  end
  print mn_ma mp_ma
end
compose all_points values $points
let iq_ma = vecmax(all_points)
print iq_ma
.endc
.end
