* step: 5 % settling of line_driver after rising and falling input steps of vstep about vmid, at each ibias
* vin steps from vmid - vstep/2 to vmid + vstep/2 at 100 ns and back at 400 ns, with 1 ns edges.
* Each settling time runs from the 50 % point of the input edge to the last time that the
* output lies 5 % of the step away from its value just before the next edge. settle_point_ns is
* the worse of both edges at each ibias and settle_ns the worst of the three, printed once.
.param ibias_ua=7.5
Vdd vdd 0 {vdd}
Vmid vmid 0 {vdd/2}
Vin vin 0 pwl(0 {vdd/2 - vstep/2} 100n {vdd/2 - vstep/2} 101n {vdd/2 + vstep/2}
+ 400n {vdd/2 + vstep/2} 401n {vdd/2 - vstep/2} 700n {vdd/2 - vstep/2})
Vib vib 0 {vdd}
Iib vib ibias {ibias_ua*1u}
Xdut vdd 0 vin vout vout vout vmid ibias line_driver
Rload vout vmid {rload}
Cload vout vmid {cload}

.control
set worst = -1
foreach ib 5.6 7.5 9.4
  alterparam ibias_ua = $ib
  reset
  * steps of up to 0.2 ns moved settle_ns by 0.01 ns at ff against 0.05 ns, at a third of the CPU time
  tran 0.05n 700n 0 0.2n
  meas tran vin_low find v(vin) at = 95n
  meas tran vin_high find v(vin) at = 395n
  let band_v = 0.05 * abs(vin_high - vin_low)

  * rising edge, 50 % of the input at 100.5 ns
  meas tran rise_final find v(vout) at = 395n
  let rise_error = abs(v(vout) - rise_final)
  meas tran rise_last when rise_error = band_v cross = last from = 100.5n to = 395n
  let rise_ns = (rise_last - 100.5n) * 1e9

  * falling edge, 50 % of the input at 400.5 ns
  meas tran fall_final find v(vout) at = 695n
  let fall_error = abs(v(vout) - fall_final)
  meas tran fall_last when fall_error = band_v cross = last from = 400.5n to = 695n
  let fall_ns = (fall_last - 400.5n) * 1e9

  let settle_point_ns = rise_ns
  if fall_ns gt rise_ns
    let settle_point_ns = fall_ns
  end
  echo "point: ibias $ib uA"
  print rise_ns fall_ns settle_point_ns
  if settle_point_ns gt $worst
    set worst = "$&settle_point_ns"
  end
end
* a failed meas leaves no figure at a point, and sign-off voids such a run; with none at all
* the deck fails here
if $worst lt 0
  echo "no edge settled within the band"
  quit 1
end
let settle_ns = $worst
print settle_ns
.endc
.end
