* thd: harmonic distortion of line_driver at vpp and fin into the load, by coherent FFT, at each ibias
* vin is a sine of vpp peak to peak at fin about vmid. The first period settles and the next four
* are kept, linearized onto 1024 points, so that the fundamental falls on bin 4 and harmonic k on
* bin 4k. The FFT takes a rectangular window. thd_point_db is 20 log10 of the root sum of the 2nd
* to 9th harmonic over the fundamental at each ibias, and thd_db the worst of the three, printed
* once so that a mismatch sample has one value. The sweep times are set for fin = 5 MHz.
.param ibias_ua=7.5
Vdd vdd 0 {vdd}
Vmid vmid 0 {vdd/2}
Vin vin 0 dc {vdd/2} sin({vdd/2} {vpp/2} {fin})
Vib vib 0 {vdd}
Iib vib ibias {ibias_ua*1u}
Xdut vdd 0 vin vout vout vout vmid ibias line_driver
Rload vout vmid {rload}
Cload vout vmid {cload}

.control
set specwindow = rectangular
set worst = -1000
foreach ib 5.6 7.5 9.4
  alterparam ibias_ua = $ib
  reset

  * 200 ns to settle, then 1024 points of 0.78125 ns, which end one point short of 1 us. The
  * solver may step up to 1.5625 ns and linearize interpolates the points, which moved thd_db by
  * 0.0002 dB at ff and 0.0024 dB at ss against steps held at 0.78125 ns, at two thirds of the CPU
  * time.
  tran 0.78125n 999.21875n 200n 1.5625n
  linearize v(vout)
  fft v(vout)
  let spectrum = mag(v(vout))
  let fundamental = spectrum[4]
  * an output that does not follow vin has no fundamental to refer the harmonics to
  if fundamental lt 1m
    echo "the output carries no fundamental at ibias $ib uA"
    quit 1
  end
  let harmonics = spectrum[8]^2 + spectrum[12]^2 + spectrum[16]^2 + spectrum[20]^2
  let harmonics = harmonics + spectrum[24]^2 + spectrum[28]^2 + spectrum[32]^2 + spectrum[36]^2
  let thd_point_db = 10 * log10(harmonics) - 20 * log10(fundamental)
  echo "point: ibias $ib uA"
  print thd_point_db
  if thd_point_db gt $worst
    set worst = "$&thd_point_db"
  end
end
let thd_db = $worst
print thd_db
.endc
.end
