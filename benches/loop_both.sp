* loop_both: loop gain of both error amplifiers closed through the shared feedback line
* fb_n and fb_p are joined at fb, and the loop is broken between vout and fb by double injection, as
* in loop_p, so T is the loop gain of both loops together. pm_deg and ugf_mhz are printed for vin at
* vmid and at each loaded peak (vmid - 0.5 V and vmid + 0.5 V), at each ibias. pm_deg is 180 degrees
* plus the unwrapped phase of T at the crossover.
.param ibias_ua=7.5 shift=0
Vdd vdd 0 {vdd}
Vmid vmid 0 {vdd/2}
Vin vin 0 {vdd/2 + shift}
Vib vib 0 {vdd}
Iib vib ibias {ibias_ua*1u}
Xdut vdd 0 vin vout fb fb vmid ibias line_driver
Vprobe fb vout dc 0 ac 1
Iprobe 0 vout dc 0 ac 0
Rload vout vmid {rload}
Cload vout vmid {cload}

.control
foreach shift 0 -0.5 0.5
  foreach ib 5.6 7.5 9.4
    alterparam shift = $shift
    alterparam ibias_ua = $ib
    reset
    destroy all

    * voltage, then current
    ac dec 100 1 10g
    alter vprobe acmag = 0
    alter iprobe acmag = 1
    ac dec 100 1 10g
    alter vprobe acmag = 1
    alter iprobe acmag = 0
    let tv = -ac1.v(vout) / ac1.v(fb)
    let ti = -(1 + i(vprobe)) / i(vprobe)
    let loop = (tv * ti - 1) / (tv + ti + 2)

    let loop_db = db(loop)
    * cph, so a phase past -180 degrees is not wrapped and the margin reads negative
    let loop_deg = 180 / pi * cph(loop)
    * the first point stands for the low-frequency phase, and at 1 Hz a first pole down to
    * 1 kHz leaves it within 0.06 degrees of the phase at DC
    let start_deg = loop_deg[0]
    meas ac ugf when loop_db = 0 fall = 1
    meas ac ugf_deg find loop_deg at = ugf
    let pm_deg = 180 + ugf_deg
    * a loop that starts near 180 degrees is positive feedback, whatever its margin reads
    if abs(start_deg) gt 45
      echo "the loop gain starts at $&start_deg degrees, so the loop is not negative feedback"
      let pm_deg = -180
    end
    let ugf_mhz = ugf / 1e6
    echo "point: ibias $ib uA, vin at vmid + $shift V"
    print pm_deg ugf_mhz
  end
end
.endc
.end
