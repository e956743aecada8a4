* spread: operating point of the closed-loop follower at vmid and at both loaded peaks, at each ibias
* fb_n and fb_p are on vout and the load is 50 ohm to vmid, the DC of the loop benches. Each point
* prints the gate drive and gm of MN and MP, and for each amplifier the gm of its fed input device,
* the resistance of its degeneration resistor, R_C (one over the gds of every device from its
* output to the lead node) and C_C. The amplifier devices differ between netlists, so the deck
* reads them from the variables en_input_gm, en_rd, en_lead_gds, en_cc and their ep twins, which
* studies/loop_spread.py sets in a control block of its own ahead of this one, each an expression
* that sums over every finger instance. The gm of MN and MP is summed over their fingers here.
.param ibias_ua=7.5 shift=0
Vdd vdd 0 {vdd}
Vmid vmid 0 {vdd/2}
Vin vin 0 {vdd/2 + shift}
Vib vib 0 {vdd}
Iib vib ibias {ibias_ua*1u}
Xdut vdd 0 vin vout vout vout vmid ibias line_driver
Rload vout vmid {rload}
Cload vout vmid {cload}

.control
* fingers of the output pair, as the description draws it
set mn_fingers = 20
set mp_fingers = 60

foreach shift 0 -0.5 0.5
  foreach ib 5.6 7.5 9.4
    alterparam shift = $shift
    alterparam ibias_ua = $ib
    reset
    op
    echo "point: ibias $ib uA, vin at vmid + $shift V"

    * output pair
    * A finger missing from the netlist leaves both of its lets undone, so the count of fingers
    * read falls short and the deck quits instead of printing a partial sum.
    let gate_n_v = v(xdut.gate_n)
    let gate_p_v = v(vdd) - v(xdut.gate_p)
    let mn_gm_ms = 0
    let fingers_read = 0
    let finger = 1
    while finger le $mn_fingers
      set probe = @n.xdut.xout.xmn_{$&finger}.nsg13_hv_nmos[gm]
      let mn_gm_ms = mn_gm_ms + $probe * 1e3
      let fingers_read = fingers_read + 1 + 0 * $probe
      let finger = finger + 1
    end
    if fingers_read ne $mn_fingers
      echo "Error: $&fingers_read of the $mn_fingers fingers of MN were read"
      quit 1
    end
    let mp_gm_ms = 0
    let fingers_read = 0
    let finger = 1
    while finger le $mp_fingers
      set probe = @n.xdut.xout.xmp_{$&finger}.nsg13_hv_pmos[gm]
      let mp_gm_ms = mp_gm_ms + $probe * 1e3
      let fingers_read = fingers_read + 1 + 0 * $probe
      let finger = finger + 1
    end
    if fingers_read ne $mp_fingers
      echo "Error: $&fingers_read of the $mp_fingers fingers of MP were read"
      quit 1
    end
    print gate_n_v gate_p_v mn_gm_ms mp_gm_ms

    * amplifiers
    * each variable is a sum, so it is bracketed before it is scaled
    let en_input_gm_ms = ($en_input_gm) * 1e3
    let ep_input_gm_ms = ($ep_input_gm) * 1e3
    let en_rd_ohm = ($en_rd)
    let ep_rd_ohm = ($ep_rd)
    let en_rc_ohm = 1 / ($en_lead_gds)
    let ep_rc_ohm = 1 / ($ep_lead_gds)
    let en_cc_pf = ($en_cc) * 1e12
    let ep_cc_pf = ($ep_cc) * 1e12
    print en_input_gm_ms ep_input_gm_ms en_rd_ohm ep_rd_ohm
    print en_rc_ohm ep_rc_ohm en_cc_pf ep_cc_pf
  end
end
.endc
.end
