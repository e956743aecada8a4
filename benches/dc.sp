* dc: DC transfer of line_driver over the rails into the load, swing_vpp at each ibias
* swing_vpp is twice the largest excursion a about vmid for which every swept point with vin in
* [vmid - a, vmid + a] has an output error below 50 mV. The sweep runs in 1 mV steps, so a is the
* farthest swept point nearer to vmid than the nearest failing point. The worst of the three
* ibias points is printed as swing_vpp, and each point as swing_point_vpp.
.param ibias_ua=7.5
Vdd vdd 0 {vdd}
Vmid vmid 0 {vdd/2}
Vin vin 0 {vdd/2}
Vib vib 0 {vdd}
Iib vib ibias {ibias_ua*1u}
Xdut vdd 0 vin vout vout vout vmid ibias line_driver
Rload vout vmid {rload}

* each ibias point sweeps from vmid down to vss and then from vmid up to vdd, so every sweep
* starts from the converged operating point; a sweep that starts at a rail can fail to converge
* where the loop is out of range
.option itl2=500

.control
set points = ( )
foreach ib 5.6 7.5 9.4
  alterparam ibias_ua = $ib
  reset
  op
  * the sweeps below open plots of their own, so the rails are kept as variables
  let top = v(vdd)
  let middle = v(vmid)
  set top_v = "$&top"
  set middle_v = "$&middle"

  * falling half
  dc vin $middle_v 0 -1m
  let distance = abs(v(vin) - v(vmid))
  let failing = abs(v(vout) - v(vin)) ge 0.05
  * a passing point counts as 10 V away, beyond any sweep over the rails
  let nearest = vecmin(failing * distance + (1 - failing) * 10)
  set nearest_low = "$&nearest"

  * rising half
  dc vin $middle_v $top_v 1m
  let distance = abs(v(vin) - v(vmid))
  let failing = abs(v(vout) - v(vin)) ge 0.05
  let nearest = vecmin(failing * distance + (1 - failing) * 10)
  if $nearest_low lt nearest
    let nearest = $nearest_low
  end

  * both halves step 1 mV from vmid, so the rising half holds every distance that the falling
  * half does; half a step of margin, because the swept values carry rounding and a point can
  * come out a few fV nearer than the failing point itself
  let inside = distance lt (nearest - 0.5m)
  let swing_point_vpp = 2 * vecmax(inside * distance)
  echo "point: ibias $ib uA"
  print swing_point_vpp
  set points = ( $points $&swing_point_vpp )
end
compose all_points values $points
let swing_vpp = vecmin(all_points)
print swing_vpp
.endc
.end
