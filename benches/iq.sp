* iq: quiescent current of line_driver with vin at vmid and the load on, at each ibias
* The bias current comes from a supply of its own, so i(vdd) holds no part of it. Each point
* prints iq_point_ma, the overdrive of the lead devices MC1 and MC2 (design review D3) and the
* drain currents of MN and MP; iq_ma is the greatest of the three points, printed once so that
* a mismatch sample has one value.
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
set points = ( )
foreach ib 5.6 7.5 9.4
  alterparam ibias_ua = $ib
  reset
  op
  echo "point: ibias $ib uA"
  let iq_point_ma = -i(vdd) * 1e3
  print iq_point_ma
  set points = ( $points $&iq_point_ma )
  let mc1_overdrive_v = @n.xdut.xen.xmc1.nsg13_hv_nmos[vgs] - @n.xdut.xen.xmc1.nsg13_hv_nmos[vth]
  * the kit's PMOS reports vgs and vth with the signs of an NMOS
  let mc2_overdrive_v = @n.xdut.xep.xmc2.nsg13_hv_pmos[vgs] - @n.xdut.xep.xmc2.nsg13_hv_pmos[vth]
  print mc1_overdrive_v mc2_overdrive_v
  let mn_ma = @n.xdut.xout.xmn.nsg13_hv_nmos[ids] * 1e3
  let mp_ma = @n.xdut.xout.xmp.nsg13_hv_pmos[ids] * 1e3
  print mn_ma mp_ma
end
compose all_points values $points
let iq_ma = vecmax(all_points)
print iq_ma
.endc
.end
