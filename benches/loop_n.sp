* loop_n: loop gain of the error amplifier EN through MN
* A series AC source from vout to fb_n injects the signal; the gate draws no current, so
* T = -v(vout)/v(fb_n) is the loop gain. fb_p is held at the DC output by a large inductor from
* vout and grounded for AC by a large capacitor to vmid, which opens the loop through MP.
* pm_deg, ugf_mhz and p2_mhz are printed for vin at vmid and at the loaded peak vmid - 0.5 V, at
* each ibias; every printed pm_deg is judged. pm_deg is 180 degrees plus the unwrapped phase of
* T at the crossover, and p2 is where that phase has fallen 135 degrees from its low-frequency
* value, read at the first point of the sweep.
.param ibias_ua=7.5 shift=0
Vdd vdd 0 {vdd}
Vmid vmid 0 {vdd/2}
Vin vin 0 {vdd/2 + shift}
Vib vib 0 {vdd}
Iib vib ibias {ibias_ua*1u}
Xdut vdd 0 vin vout fb_n fb_p vmid ibias line_driver
Vprobe fb_n vout dc 0 ac 1
* the inductor loads vout with an admittance of 1 / (2 pi f L), and 1 MH keeps it from moving
* the phase of T at 1 Hz by more than 0.001 degrees
Lhold vout fb_p 1meg
Chold fb_p vmid 1k
Rload vout vmid {rload}
Cload vout vmid {cload}

.control
foreach shift 0 -0.5
  foreach ib 5.6 7.5 9.4
    alterparam shift = $shift
    alterparam ibias_ua = $ib
    reset
    * the first point stands for the low-frequency phase, and at 1 Hz a first pole down to
    * 1 kHz leaves it within 0.06 degrees of the phase at DC
    ac dec 100 1 10g
    let loop = -v(vout) / v(fb_n)
    let loop_db = db(loop)
    * cph, so a phase past -180 degrees is not wrapped and the margin reads negative
    let loop_deg = 180 / pi * cph(loop)
    let start_deg = loop_deg[0]
    let p2_deg = start_deg - 135
    meas ac ugf when loop_db = 0 fall = 1
    meas ac ugf_deg find loop_deg at = ugf
    meas ac p2 when loop_deg = p2_deg fall = 1
    let pm_deg = 180 + ugf_deg
    * a loop that starts near 180 degrees is positive feedback, whatever its margin reads
    if abs(start_deg) gt 45
      echo "the loop gain starts at $&start_deg degrees, so the loop is not negative feedback"
      let pm_deg = -180
    end
    let ugf_mhz = ugf / 1e6
    let p2_mhz = p2 / 1e6
    echo "point: ibias $ib uA, vin at vmid + $shift V"
    print pm_deg ugf_mhz p2_mhz
  end
end
.endc
.end
