* loop_n: loop gain of the error amplifier EN through MN
* The block is connected as in use, with fb_p on vout, and the loop is broken between vout and fb_n.
* Double injection (Middlebrook): a series voltage source and a shunt current source into vout are run
* one after the other, so Tv = -v(vout)/v(fb_n) and Ti = i(into vout side)/i(into fb_n), and the loop
* gain is T = (Tv Ti - 1)/(Tv + Ti + 2), which holds while the gate on fb_n draws current.
* At each ibias T is read with vin at vmid - 0.5 V and at the vin that puts vout at vmid - 0.5 V,
* found by a dc sweep of vin from vmid - 0.45 V to vmid - 0.8 V; the run stops with an error
* when vout does not cross its target in that sweep. At vmid both loops share the output and
* loop_both gives the margin.
* pm_deg is 180 degrees plus the unwrapped phase of T at the crossover, and p2 is where that phase has
* fallen 135 degrees from its low-frequency value, read at the first point of the sweep.
.param ibias_ua=7.5 shift=-0.5
Vdd vdd 0 {vdd}
Vmid vmid 0 {vdd/2}
Vin vin vmid {shift}
Vib vib 0 {vdd}
Iib vib ibias {ibias_ua*1u}
Xdut vdd 0 vin vout fb_n vout vmid ibias line_driver
Vprobe fb_n vout dc 0 ac 1
Iprobe 0 vout dc 0 ac 0
Rload vout vmid {rload}
Cload vout vmid {cload}

.control
foreach point input output
  foreach ib 5.6 7.5 9.4
    alterparam ibias_ua = $ib
    reset
    destroy all
    let shift = -0.5
    strcmp differs $point output
    if $differs = 0
      * linear between 10 mV steps, which leaves vout within 1 mV of its target
      dc vin -0.45 -0.8 -0.01
      let out_rel = v(vout) - v(vmid)
      let last = length(out_rel) - 1
      if out_rel[0] lt -0.5
        echo "Error: vout is already below vmid - 0.5 V with vin at vmid - 0.45 V"
        quit 1
      end
      if out_rel[last] gt -0.5
        echo "Error: vout stays above vmid - 0.5 V with vin up to vmid - 0.8 V"
        quit 1
      end
      meas dc shift_out when out_rel = -0.5 fall = 1
      let shift = shift_out
    end
    alter vin dc = $&shift

    * voltage, then current
    ac dec 100 1 10g
    alter vprobe acmag = 0
    alter iprobe acmag = 1
    ac dec 100 1 10g
    alter vprobe acmag = 1
    alter iprobe acmag = 0
    let tv = -ac1.v(vout) / ac1.v(fb_n)
    let ti = -(1 + i(vprobe)) / i(vprobe)
    let loop = (tv * ti - 1) / (tv + ti + 2)

    let loop_db = db(loop)
    * cph, so a phase past -180 degrees is not wrapped and the margin reads negative
    let loop_deg = 180 / pi * cph(loop)
    * the first point stands for the low-frequency phase, and at 1 Hz a first pole down to
    * 1 kHz leaves it within 0.06 degrees of the phase at DC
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
    echo "point: ibias $ib uA, vin at vmid + $&shift V ($point)"
    print pm_deg ugf_mhz p2_mhz
  end
end
.endc
.end
