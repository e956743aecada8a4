Design review
=============

The plan of the line driver and the bias neighbour was reviewed before any
design work, by reviewers who had no part in it and were given only the
requirements and the plan. Each row below gives a failing case that the
review showed, its severity, the fix now adopted or the reason for none, and
the test or run that covers it. Section, figure, table and equation numbers
refer to the thesis "Design and Analysis of a 3.3V, Unity-Gain, CMOS Buffer
Amplifier".

The output pair (the common-source devices MN and MP with their guard rings,
netlist, layout and LEF), the gm/ID tables of both device types, the circuit
model with its sizer, the netlist of the whole driver, its iq, dc, loop and
ac testbenches and the agreement table are built so far. D4 is covered by
the tables. D1, D2, D3, D5, D7, B1, B2 and cases 1, 3, 4 and 5 of the second
review are covered by the testbenches on the schematic, in part where the
row says so. Every other row is not yet covered, and its coverage names the
later step whose test or run will cover it. Unless a row names another
revision, model figures below come from ``argyle-sizer size`` on
designs/line_driver.toml and measured figures from ``signoff run
signoff/line_driver.toml`` on the schematic, both at revision de62f78, as
recorded in the line driver document. The design changes after the first
netlist are listed under "Changes after the first netlist", which comes from
the benches of that step and has not had an independent review. The next
table holds the faults that a review of the landed testbenches, studies and
sizer found, and the runs that cover them, the next the review of the
quiescent-current control, the next the review of the lead pair, and the
last one the review of the plan for the whole layout and its extraction.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - D1
     - With a probe in the feedback input of one amplifier and the other loop
       closed, the bench reads T_n / (1 + T_p). This is about 0.98 at low
       frequency and never crosses 0 dB, and a loop with 42 degrees of margin
       can read above 100 degrees. The fault cc_quarter_p would be caught
       only by chance.
     - Critical
     - The loop under test is driven by a series AC source between vout and
       its feedback gate. The other feedback gate is held at the DC output
       voltage and grounded for AC (a large inductor from vout and a large
       capacitor to vmid in the testbench). A third bench, loop_both, opens
       the feedback line shared by both amplifiers.
     - Covered on the schematic. loop_n and loop_p hold the other
       feedback port with 1 MH and 1 kF (E1). tests/benches.rs runs them on a
       stand-in of two parallel two-pole loops (gains 60 and 24, poles at
       1.59 MHz and 159 MHz), and each reads its own loop within 0.5 % and
       0.2 degrees of the hand values (84.36 MHz and 63.16 degrees for
       loop_n). A copy of loop_n with ``fb_p`` joined to ``vout`` reads
       T_n / (1 + T_p), 93.4 MHz and 81.0 degrees, and fails the same
       comparison. Sign-off runs all three at tt, ss and ff.
   * - D2
     - The load pole of 50 ohm and 15 pF lies at 212 MHz, and a dominant-pole
       loop crossing at 150 MHz keeps at most 54.7 degrees. Both loops
       together cross near 230 MHz with 8 to 42 degrees and 3 to 19 dB of
       peaking.
     - Major
     - The sizer aims for a combined crossover near 110 MHz at tt and below
       122 MHz at ff, with each loop alone near 60 to 70 MHz. The second pole
       of each amplifier is placed at four times the crossover or above, or
       is cancelled by the lead zero. The model sums both loops before the
       worst-corner pick.
     - In part. The model solves both amplifiers, the output pair and the
       load as one small-signal network and reads ugf, phase margin and p2
       of loop_n, loop_p and loop_both at every corner, ibias and level of
       vin. On the schematic the ac testbench and the loop testbenches run
       at tt, ss and ff together. With C_C across each output device (see
       the last table) both loops at rest cross at 37 to 149 MHz with at
       least 60.2 degrees (ss, 9.4 uA, loaded peak) and the closed loop
       peaks by less than 0.01 dB. The bandwidth is 40.6 MHz at ss and
       5.6 uA, 65.5 MHz at tt and 116.8 MHz at ff, so bw_3db is missed at tt
       and ss and stands in the pending list. The band targets of the sizer
       are now 25 to 70 MHz alone and 50 to 122 MHz for both loops.
   * - D3
     - The lead device of EN was a PMOS with source and drain near 0.8 V and
       gate near 2.3 V. It is off (about 1e11 ohm) and leaves CC1 floating.
       The NMOS in EP is off in the same way.
     - Critical
     - MC1 in EN is an NMOS with its gate on V_BIAS1, as in section 2.4, and
       MC2 in EP is a PMOS with its gate on V_BIAS2. The sizer requires an
       overdrive of at least 0.4 V at every corner and crossing and takes the
       resistance from the triode table.
     - In part. MC1 and MC2 now run from each amplifier output to C_C,
       across the output device, with MC1's gate on vdd and MC2's on vss.
       The sizer reads their resistance from the triode table at that gate
       voltage and their own back bias, and their overdrive is at least
       0.71 V in the model (MC1, ss, 9.4 uA, loaded peak). The iq testbench
       prints vgs less vth of MC1 and MC2 at every corner and ibias. On the
       schematic MC1 has at least 1.28 V and MC2 at least 1.49 V (ss). The
       crossings are still to run.
   * - D4
     - The tables give R_C at VDS = 0.3 V and VSB = 0, while the lead devices
       sit at VDS = 0 and the input pairs, current sources and lead devices
       have their source away from the bulk. R_C comes out wrong by a factor
       of 1.8 to 20.
     - Major
     - The tables add a triode sweep at VDS of plus and minus 10 mV about
       zero (channel conductance per width) and a VSB axis with the well at
       its rail. The model refuses a lookup outside the grid. The axes were
       widened with the circuit model to VSB of 0 V to 1.6 V in 0.4 V steps
       and VDS of 0.3 V to 3.3 V, because the EP input pair sits at up to
       1.5 V of back bias at the loaded peak and the output devices see up
       to 2.3 V.
     - Covered for the tables. The ignored tests of tests/tables.rs, run by
       ``make test-ngspice``, compare one back-biased gm (sg13_hv_nmos,
       L = 1 um, VSB = 0.8 V, 881.4 uS in the table against 881.9 uS direct)
       and one triode conductance (sg13_hv_pmos, VBS = 0.4 V, 670.6 uS
       against 669.6 uS) with direct ngspice operating points at mos_tt and
       27 C. tests/lookup.rs refuses a value just past each end of the grid.
       The R_C test of the model compares equation 2.34 with a hand
       calculation, and the fault rc_drops_cap_term makes it fail in
       ``signoff run``.
   * - D5
     - Offset moves the quiescent current by about gm A dVos / 2. The
       current-source and mirror pairs alone hold sigma(dVos) near 1.1 mV
       whatever the input-pair area, which gives a sigma(Iq) of at least
       0.56 mA. The lowest of 30 samples then comes near zero current, where
       THD is near -25 dB.
     - Critical
     - The mismatch budget sums every ratio pair at its own gm/ID. Current
       sources run at low gm/ID on large area, and the DC gain of the error
       amplifiers is held near 30 dB, the loop gain needed at 5 MHz. The
       lowest and highest of 30 samples (2.5 sigma) must lie between the
       least current that keeps THD below -33 dB and 4.5 mA.
     - In part. The budget sums M1:M2, M3:M4, M5:M6, M5A:M5B, M6C, M7:MB4
       and MD1:MN of EN and the same pairs of EP, each referred to the input
       through its own gm (the control and the reference diode through the
       gain of the amplifier as well). Each pair carries the VT share of
       A_VT, fitted from mos_tt_mismatch, and the share of the kit's
       per-instance draw of the channel length from the length run of the
       tables (E5). At tt and 9.4 uA sigma of the offset difference is
       3.68 mV, 50 % of it from M3:M4 and 25 % from M8:M9, and the current
       moves by 0.074 mA/mV (argyle-sizer size at 25a9301). The gain
       resistors hold the DC gain at 22 dB. The lowest of 30 samples at tt
       leaves 0.537 mA in MP (5.6 uA) and the highest draws 3.84 mA of
       supply (9.4 uA), so the window is met. In 300 samples of ``make mc``
       at 25a9301 iq reaches 4.17 mA at tt and 4.83 mA at ff, with sigma
       0.335 and 0.461 mA, and THD -32.65 dB at worst (ss). The budget
       predicts 0.273 mA at tt and 9.4 uA, 0.81 of the 300 samples there.
       It is made at tt only, and the bias network and the current-factor
       draw are not carried (pending project:model:mismatch).
   * - D6
     - A 20 % wider M7 and M14 lowers the quiescent current (chapter 5,
       figure 5.3). The fault iq_control_wide would then fail THD and never
       spec:iq.
     - Major
     - The control is arranged so that the quiescent current rises with the
       control width, and a tt sweep of Iq against that width records the
       sense. If the drawn circuit cannot give that sense, this table will
       say so. The fault then widens in the sense of the specification, and
       a second fault with the opposite sense is added, each naming the row
       it fails.
     - Covered. The sweep of studies/iq_control.py (line driver document,
       "Quiescent-current control") shows the sense of the plan: the
       quiescent current rises with the width of M7 and M14, from 2.33 mA at
       half to 4.52 mA at twice the sized width (tt, 9.4 uA, at 25a9301),
       since M7 and M14 now feed the reference diodes (row R4). The fault
       iq_control_wide draws both at 3 times their fingers and fails
       spec:iq. No second fault is needed, since the sense is the one the
       plan asks for.
   * - D7
     - At ss, -40 C and 3.0 V the EN PMOS pair reaches only 1.94 V where a
       1 V p-p swing about 1.5 V needs 2.0 V, and the EP NMOS pair cannot go
       below about 0.98 V against 1.0 V. At ss, 85 C and 3.0 V the EP tail
       current is 13 % low at vin = 1.0 V.
     - Major
     - Input pairs and tails are sized for VSG plus VDSsat of at most 0.9 V
       at ss, -40 C and 3.0 V (wider M5, M6 and M12, as in table 3.5). The dc
       bench runs at every crossing, and ss at -40 C is kept as a row or
       listed as pending.
     - In part. The sizer widens the input pairs until VGS plus the tail's
       VDSsat is at most 0.9 V at ss, -40 C and 3.0 V with ibias at 9.4 uA,
       at the edge of the input range. The model gives at most 0.893 V with
       the pairs at 0.5 um. On the schematic spec:swing is met at three
       corners, least 1.558 V p-p at ss and 5.6 uA. The crossings, ss at -40 C among them, are still to
       run.
   * - D8
     - A weak-inversion beta multiplier (I = UT ln K / R) gives 9.83 uA at
       85 C with res_bcs and 5.35 uA at -40 C with res_wcs, both outside the
       5.6 uA to 9.4 uA window.
     - Major
     - The reference sums a PTAT and a CTAT current on rppd, which leaves
       only the resistor spread of about 10 %. ref_dc and system run at all
       four pairings of resistor corner and temperature extreme.
     - Not yet covered. The bias neighbour will check spec:iout at three
       corners, and the crossings run ref_dc and system at the four
       pairings.
   * - B1
     - In a two-pole model with the planned figures, T_n + T_p crosses at
       242 MHz with 42 degrees and 3.0 dB of peaking. With the amplifier
       second pole at 300 MHz the margin falls to 11 degrees with 15 dB of
       peaking. The old probe reads 103 degrees there, and its 135 degree
       point (335 MHz) is 58 % away from the predicted 212 MHz, and the
       agreement check would fail for the wrong reason. A total crossing of
       120 MHz would give 61 degrees and 0.3 dB of peaking.
     - Critical
     - Shares the fix of D1 and D2. The sizer also predicts exactly the loop
       that each bench measures (each loop alone, and both together).
     - Covered on the schematic. The model predicts the loop that each
       bench measures: each loop alone with the other amplifier's feedback
       gate at AC ground, and both loops through one shared feedback node.
       At tt and 7.5 uA both loops cross at 65.1 MHz in the model and at
       67.3 MHz on the schematic. pm_loop_both is at least 60.2 degrees
       (ss, 9.4 uA, loaded peak), and the agreement table of
       the line driver document compares every crossover of loop_both with the
       model (no pair more than 30 % apart).
   * - B2
     - With the thesis sizes EN has 0.55 mV and EP 0.96 mV of offset, mostly
       from M8, M9 and the current mismatch of M12 and M13. sigma(Iq) is
       0.55 mA about 1.2 mA, and with 90 % probability one of 30 samples
       falls below 0.4 mA. Reaching a 3 sigma window by area alone takes 4.3
       times the gate area in M1 to M6 and M8 to M13, which raises C1
       (equation 2.14) and pulls the second pole (equation 2.31) far below
       300 MHz.
     - Critical
     - Shares the fix of D5. The DC gain is cut to about 30 dB at the same
       gain-bandwidth, which lowers the sensitivity to 0.16 mA/mV and
       sigma(Iq) to 0.18 mA.
     - In part. A gain resistor of rppd from each amplifier output to its
       mirror node, which carries no current at balance, cuts the DC gain,
       now to 24 dB. The predicted slope is 0.085 mA/mV at tt (see D5 for
       the window). iq_mc and thd_mc run on the schematic, and ``make mc``
       compares the spread with an independent run (see D5).
   * - B3
     - Five faults patch the Rust source and must fail a spec row. Each copy
       rebuilds the crate and layout and runs LVS, extraction and the bench
       of its row at three corners. At about 5 min for each, 4 min for each
       LVS fault and 2 min for the guard ring, the faults take about 35 min
       and CI about 63 min, over the 60 min limit.
     - Major
     - The first fault that fails a spec row is timed end to end in CI, and
       the budget is set from that figure. Each fault rebuilds only what its
       patch touches, from a copied cargo target folder. The CI wall time on
       a clean clone is recorded with every change that adds a fault or a
       bench.
     - In part. A clean clone of revision bc67d67 on 2 cores (taskset)
       runs .ci/run in 1937 s, of which the fault stage takes 299 s for 8
       faults, the three layout faults among them, and on 8 cores in
       688 s with 200 s of faults. The extracted benches are still to
       come.
   * - B4
     - rppd spans 234 to 286 ohm/sq between res_bcs and res_wcs, with a TC1
       of 170 ppm/K. A weak-inversion beta multiplier set to 7.5 uA at 27 C
       gives 9.85 uA at 85 C with res_bcs and 5.36 uA at -40 C with res_wcs
       (4.3 uA to 11.8 uA in strong inversion). This spread of 1.84 to 1 is
       wider than the 1.68 to 1 of the window. The three CI corners pass only
       because they pair hot with res_wcs and cold with res_bcs.
     - Major
     - Shares the fix of D8.
     - Not yet covered. The bias neighbour and crossings will cover it as
       for D8.

Second review
-------------

A second review of the same plan and specification gave the five cases below.
They were worked from the documents, and the gm step of case 1 was
simulated on the output pair's MN. Every case holds for the plan as it was
written, and each fix is now a rule of the design. The deck in studies/ runs
with the kit's .spiceinit beside it and PDK=ihp-sg13g2.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Case
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - 1
     - The loop benches set no DC level for vin and run at vmid, where MN
       carries 1.2 mA (gm of 10 mS) and loop_n crosses near 65 MHz. At
       vin = vmid - 0.5 V, inside the binding swing, MN sinks 10 mA, its gm
       rises about 2.9 times and loop_n crosses near 158 MHz. The load pole
       alone then takes 37 degrees, and an amplifier pole at 260 MHz leaves
       about 22 degrees. MP is nearly off there, so this is the real loop.
       Every binding row still passes because settling and peaking are
       stretch rows.
     - Critical
     - pm_deg of loop_n and loop_p is the worst of vin at vmid and at the
       loaded peak (vmid - 0.5 V for loop_n, vmid + 0.5 V for loop_p). The
       sizer sizes for both points.
     - The gm step was simulated. studies/mn_gm.sp (ngspice, mos_tt, 27 C,
       MN of the output pair alone) gives 10.9 mS at 1.2 mA with vout at
       vmid and 32.0 mS at 10 mA with vout at vmid - 0.5 V, a factor of
       2.94. The gm/ID table gives 10.88 mS and 31.68 mS at the same points,
       within 1 % of the study (tests/tables.rs). The model predicts loop_n
       and loop_p at both levels of vin, and the sizer judges the margin at
       both. The loaded peak sets the worst margin of the sizing: loop_n
       falls from 69.4 degrees at vmid to 26.3 degrees at vmid - 0.5 V at tt
       and 7.5 uA in the first sizing. On the first netlist loop_n fell
       from 60.0 degrees at 58.8 MHz to -7.2 degrees at 157.3 MHz at tt and
       7.5 uA, and to -46.9 degrees at ff and 9.4 uA. With the changes of the
       last table pm_loop_n and pm_loop_p are met on the schematic at both
       levels of vin and three corners, least 62.0 degrees (loop_n, ss,
       9.4 uA, vmid - 0.5 V) and 76.5 degrees (loop_p, ff). bw_3db pays for
       it (see D2).
   * - 2
     - A self-biased reference has a stable state at zero current. With a
       weak or miswired start-up device, the 1 us ramp still starts it,
       because 3.3 V/us through 0.1 pF of parasitic capacitance injects
       0.33 uA. The DC benches can also land on the conducting state. On the
       tile the supply rises in about 10 ms, the same capacitance injects
       only 33 pA, and the reference can stay at zero and leave the driver
       without bias. No row uses a slow ramp, and the crossings do not run
       ref_start.
     - Critical
     - ref_start reports the worst of a 1 us and a 10 ms supply ramp, each
       timed from the end of the ramp and started from the zero-current
       state. The crossings run ref_start too, slow and cold included.
     - Not yet covered. The bias neighbour will run ref_start with both
       ramps, and the crossings run it at every crossing.
   * - 3
     - Every bench instantiates line_driver, whose ports are vdd, vss, vin,
       vout, vmid and ibias, and both feedback gates are joined to vout
       inside the cell. loop_n needs a series source between vout and the EN
       feedback gate while the EP gate is held in the testbench. A schematic
       bench can edit the netlist, but sign-off simulates the extracted
       layout, where the joined net cannot be opened, and pm_loop_n and
       pm_loop_p are binding there. Adding the ports after layout would
       change the layout, LEF, symbol and model.
     - Major
     - The driver gets two ports, fb_n and fb_p, for the two feedback gates,
       and they are routed apart in the layout. The user joins both to vout,
       and closed-loop benches make the same connection.
     - In part. The netlist of line_driver has ``fb_n`` and ``fb_p`` as ports,
       and loop_n and loop_p open the loops through them on the schematic.
       The whole layout and LEF will carry them as separate pins, and the
       benches will run on the extracted cell.
   * - 4
     - The driver benches use only the nominal 7.5 uA, while the reference
       passes iout anywhere from 5.6 uA to 9.4 uA, and the joined blocks are
       checked only for bandwidth and supply current. A driver with 61
       degrees in loop_n at ff and 7.5 uA, fed 9.3 uA, gains 11 to 24 % of
       input-pair gm. The crossover moves up, the load pole takes about 2 to
       4 degrees more, and the margin can fall below 60 degrees while every
       row of both blocks passes. At 5.6 uA, THD and swing are not checked.
     - Major
     - ibias is specified as 5.6 uA to 9.4 uA. The loop, thd, dc and iq
       benches of the driver report the worst of both ends and nominal.
     - In part. iq, dc, loop_n, loop_p and loop_both step ibias through
       5.6 uA, 7.5 uA and 9.4 uA at every corner. The loops print every
       point, and iq and dc the worst of the three, with each point under
       its own name. The tests of tests/benches.rs check the greatest and
       least pick in both orders. At ff and rest, loop_n crosses at
       75.8 MHz with 5.6 uA and 125.3 MHz with 9.4 uA. thd is still to
       come.
   * - 5
     - The predicted p2 is the lower of the compensated second pole and the
       load pole, while the bench reports the frequency where the loop phase
       has fallen 135 degrees. For a loop crossing at 65 MHz with the
       amplifier pole at 260 MHz and the load pole at 212 MHz, the tool
       predicts 212 MHz but the phase reaches that point near 97 MHz. The two
       differ by more than a factor of 2 with an exact model, and the 30 %
       agreement fails.
     - Major
     - The predicted p2 is taken from the complete loop response of the
       model, lead zero included, as the frequency where its phase has
       fallen 135 degrees. The same definition holds for both blocks.
     - In part. The model reads p2 from its complete loop response, lead
       zero and load pole included, at 135 degrees of lag. Its test on a
       dominant pole with poles at 212 MHz and 260 MHz reads 96.9 MHz, as by
       hand. ``argyle-sizer agree`` compares predicted and measured crossover
       and p2 at every corner, ibias and point. On the schematic of the
       driver 108 pairs agree within 30 % (predicted over measured 0.819
       to 1.033, make agree with the values of the CI run at c98ae33),
       against 11 misses in the 99 loop pairs of the first netlist. Its tests hold pairs
       just inside and just past 30 % in both directions and refuse a
       missing or garbled values file. The extracted driver and the bias
       neighbour are not compared yet.

Changes after the first netlist
-------------------------------

The benches of the first netlist showed the failing cases below. The fixes
change the architecture of the amplifiers, and the rows come from the
benches and the compensation study of the line driver document, not from an
independent review.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - C1
     - With C_C and MC1 across M4 (figure 2.13), the loop gain holds gm of
       the output device in full. At the loaded peak it triples, and loop_n
       read -46.9 degrees and loop_p 2.7 degrees at ff and 9.4 uA. Both
       loops at rest read -8.1 degrees there and the closed loop peaked by
       46.6 dB.
     - Critical
     - C_C and the triode MOS run from each amplifier output to vout,
       across the output device, with the gates of MC1 and MC2 on the far
       rails. R_C is equation 2.34 for the output stage with gm plus 1/R_L.
     - Covered on the schematic. pm_loop_n and pm_loop_p are met at three
       corners (least 62.0 and 76.5 degrees). The faults cc_quarter_n and
       cc_quarter_p draw a quarter of C_C and fail them with 16.1 and
       34.9 degrees (ff).
   * - C2
     - Pairs of 2 mm at 1 um put 0.62 pF of drain on n1 and several pF on
       the tail, which held the second pole of EN near 130 MHz. In the
       compensation study, pairs at 1 um with the fixes of C1 and C3 keep
       16.4 and 25.2 degrees.
     - Major
     - The input pairs and the EP mirror are 0.5 um long, below the 1 um
       of the plan, with the input headroom of D7 unchanged. The tables are
       swept at 0.5 um and 0.7 um as well. The mismatch that this adds is
       carried by the budget of D5.
     - Covered on the schematic, and in the budget of D5 (iq_mc met with
       4.17 mA, sigma 0.54 mA). The 0.5 um devices carry most of the
       length share of E5.
   * - C3
     - gm of the weak-inversion pairs follows ibias (1.68 to 1) and
       1/T (about 1.5 to 1 between 85 C and -40 C), and the crossover with
       it.
     - Major
     - Each tail is split in two halves with an rppd between the sources
       of the pair, for gm RD / 2 = 0.8 at tt. The mismatch of the halves
       enters the budget as delta I RD / 2.
     - In part. The bandwidth still spreads 40.6 MHz to 167.3 MHz over
       ss at 5.6 uA and ff at 9.4 uA, and bw_3db is missed (see D2).
   * - C4
     - The ac testbench reads a finite bandwidth for a closed loop that is
       not stable (269.6 MHz at ff and 9.4 uA on the first netlist).
     - Minor
     - None in the testbench, because an AC sweep cannot tell an unstable
       loop from a peaking one. bw_3db is read together with the loop
       margins.
     - The loop testbenches judge the margins at every point of the ac
       testbench.


Review of the landed benches, studies and sizer
-----------------------------------------------

A review of the landed testbenches, studies, sizer and pending list found
the cases below, each shown by a stand-in, a planted change or a run. The
fixes change no device, node, bias or compensation path of the driver, and
the netlist is the same before and after them.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - E1
     - The loop testbenches read pm_deg as 180 degrees plus the phase at the
       crossover less the phase at 1 kHz. A loop of gain 1000 with poles at
       1.59 kHz and 1.59 MHz reads 84.1 degrees, where its margin is
       51.9 degrees.
     - Major
     - pm_deg is 180 degrees plus the unwrapped phase of T = -v(vout)/v(fb)
       at the crossover, as in the model. The sweep starts at 1 Hz, and p2
       is read 135 degrees below the phase there. The hold of loop_n and
       loop_p is 1 MH and 1 kF, because 1 kH loads ``vout`` at 1 Hz and
       moved the phase there by 0.45 degrees.
     - Covered. The low-pole stand-in reads 51.90 degrees (hand 51.90) in
       loop_n, and a stand-in with its pole at 15.9 Hz reads 89.48 degrees
       where the relative reading gives 93.12. On the schematic the least
       margins are 62.00 degrees for loop_n (ss), 76.50 for loop_p (ff) and
       60.14 for loop_both (ss), against 62.0, 76.5 and 60.2 before.
   * - E2
     - Both loop stand-ins had two poles, so no test passed -180 degrees,
       and a deck that read the wrapped phase (``ph`` for ``cph``) passed
       every test.
     - Major
     - A stand-in with three poles (gain 1000, poles at 1.59, 15.9 and
       15.9 MHz) in tests/benches.rs and in the tests of the model's loop
       reading, each against its hand value.
     - Covered. loop_n reads -64.06 degrees (hand -64.06), and the model
       -64.06. The planted bug phase_wraps_at_180 reads 295.9 degrees and
       fails the test.
   * - E3
     - mc_report.py printed a sigma of nan from a value of nan and read the
       rows of every corner and netlist. tt_iq.py and mc_iq.py took exit 0
       of ``ngspice -b`` as success, which ngspice also returns after a
       failed ``op``, so a seed was reported from two points of three.
     - Major
     - Every study run fails on an error or abort line, a non-zero exit, a
       time-out, a value that is not finite and a short count. mc_report.py
       takes one corner and netlist and refuses a garbled csv.
     - Covered by the study tests that ``make check`` runs: a hand sigma,
       a garbled csv, a single value, rows of other corners, and a failed
       seed in each way above.
   * - E4
     - No test read whether a sizer target is met, so ``>=`` for ``>`` or
       swapped senses passed, and the headroom took f64::max, which drops a
       NaN.
     - Major
     - One comparison for every target, and the headroom through the worst
       pick. A NaN figure is an error of the sizing.
     - Covered by tests at 60.0 and 59.99 degrees, 4.5 and 4.51 mA, and a
       NaN in both orders.
   * - E5
     - The mismatch budget predicted a sigma of the quiescent current of
       0.28 mA at tt and 9.4 uA against 0.540 mA in 300 samples.
     - Major
     - The kit draws the channel length of each instance with a sigma of
       3 nm whatever its area, which the budget left out. The tables gain a
       run of that draw alone at every swept length, six densities and
       three back biases, and the budget carries it for each pair.
     - Covered. studies/mismatch_shares.py measures each share with the
       kit's draws on one group of devices or one kind of draw at a time
       (line driver document, section "Mismatch shares"). The budget predicts 0.464 mA,
       0.86 of the 300 samples. The sizer's window floor is now missed by
       9 uA.
   * - E6
     - The documents quoted the window of the budget as a result while the
       budget missed the measured spread by a factor of 2.
     - Minor
     - Every quote of the window gives the budget and the measured sigma
       side by side.
     - The line driver document, this table and the sizing report.
   * - E7
     - Figures on the pending list did not name the run or revision that
       made them.
     - Minor
     - Every figure names its run.
     - signoff/pending.
   * - E8
     - The stretch row bw_10p is missed (39.1 MHz at ss and 10 pF) and stood
       on no list.
     - Minor
     - The lock of the pending list refuses a row with a new key, so the
       figure stands in the row of bw_3db/schematic, which has the same
       cause.
     - signoff/pending.
   * - E9
     - project:check:guard_ring said that the check is not written, while
       the layout writer checks ring closure on the GDS that it writes.
     - Minor
     - The row names what is missing: the check on every drawn cell of the
       whole block, and the fault guard_ring_removed that must fail it.
     - The ring check left the writer for rules/guard_ring.py, which reads
       any GDS and runs in ``make check-layout`` on every drawn cell. The
       fault guard_ring_removed fails it in sign-off. The row now names
       only the cells not drawn yet.
   * - E10
     - In a random draw of eight netlist mutations (seed 20261225), MB3 at
       twice its fingers (w=20u ng=10) moved iq from 3.214 to 3.218 mA and
       pm_loop_n from 62.02 to 61.88 degrees, and no row caught it.
     - Minor
     - None in the design, because the cascode's width barely moves its
       drain. The blind spot is written down in the iq row of the pending
       list, whose lock refuses a row with a new key.
     - Not covered, a listed miss.

Quiescent-current control and the starved amplifier
---------------------------------------------------

A review of the built driver found rows R2 to R4 of the plan's design review
in the DC design of the error amplifiers. The fix changes the architecture:
the gain resistors end at reference diodes fed by new control sources, and
the cascodes of the second-stage sources take their gates from ``vin``. The
changed section, with a netlist sized by hand, was then reviewed before
sizing, apart from the change and given only the specification and that
section. The findings of that review are F1 to F6. The figures of the
candidate come from that review's single ngspice decks, and those of the
sized driver from the runs named in each row, on the netlist of revision
25a9301.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - R2
     - At ff, 30 seeds of the iq bench gave a mean of 3.40 mA, sigma
       0.95 mA and a greatest sample of 5.61 mA. Sign-off's 30 samples at ff
       read 4.95 mA at most.
     - Critical
     - The gain resistors end at the reference diodes, so M3 and M4 no
       longer set the gate voltage and the DC gain is 22 dB. The EP mirror
       is at 1 um. The budget carries the new pairs M7:MB4, M14:MB1, MD1:MN
       and MD2:MP.
     - Covered. 200 seeds from 2001 at ff give a mean of 3.26 mA, sigma
       0.44 mA and a greatest sample of 5.35 mA, with 3.24 mA nominal, so
       nominal plus 3 sigma is 4.55 mA. The rows iq_mc_ff and thd_mc_ss
       of sign-off hold the 30-sample figures.
   * - R3
     - With vin past EN's input range, M4 turned off while M6 still pushed
       the full tail current into ``gate_n``. At ff with vin at vdd the
       supply drew 103 mA, about 80 mA of it through MN and MP in series.
     - Major
     - M6C and M13C, the cascodes of M6 and M13, take their gates from
       ``vin``, so each second-stage source runs out of headroom with its
       tail, and at vin = vdd M6C is off.
     - Covered by the rails testbench at seven corners. The greatest
       current of the device that should be off is 2.18 mA (ff_wcs,
       9.4 uA, studies/rails.py at 25a9301), against 80.2 mA before.
   * - R4
     - M7 was a cascode in series with M6, and half to twice its width
       moved the quiescent current from 2.25 to 2.48 mA at tt.
     - Major
     - M7 and M14 are current sources on V_BIAS1 and V_BIAS2 that feed the
       reference diodes MD1 and MD2, each a twentieth of its output device.
       At balance the amplifier output sits at the diode voltage.
     - Covered. Half to twice both widths moves iq_ma from 2.33 to 4.52 mA
       at tt, and it reaches 5 mA at 2.34 times (tt) and 2.18 times (ff)
       (studies/iq_control.py at 25a9301). The fault iq_control_wide
       draws both at 3 times.
   * - F1
     - M7 alone does not set the quiescent current. The two output devices
       carry one current, which settles between the two references.
       Doubling M7 alone raised it by 40 % and M14 alone by 32 %.
     - Major
     - The sizer trims M7 and M14 each for its own device at tt and zero
       input, with both references at a ratio of 20, and predicts the
       current from the two loops together. The control and the fault act
       on both.
     - Covered by the control sweep, which widens both.
   * - F2
     - MD1 runs with its drain at its gate (0.77 to 0.90 V) and MN at
       ``vout``. MN carried 1.08 (ss) to 1.28 (ff) times twenty times the
       current of MD1.
     - Minor
     - The model reads MD1 and MN from the tables at their own drain
       voltages, so the sizing carries the error. No cascode holds the drain
       of MD1. The layout must draw MD1 and MD2 as fingers inside MN and MP.
     - The drain error is covered by the agreement of iq at three corners.
       The layout of the amplifiers is not drawn yet.
   * - F3
     - With vin at vdd, MN mirrors MD1 with 2.7 to 3.4 V on its drain and
       carries 1.13 to 1.38 times its quiescent current (2.58 mA in 30
       mismatch samples at ff).
     - Minor
     - None. The statement that a starved amplifier leaves its device at or
       below its quiescent current is withdrawn. The device stays near its
       quiescent current.
     - Covered by the rails testbench (greatest 2.18 mA).
   * - F4
     - The sensitivity of the current to offset fell by only 5 to 13 %,
       and mean plus 3 sigma at ff and 9.4 uA reached 5.02 mA in 30 samples
       of the candidate.
     - Major
     - See R2. The sized driver moves the current by 0.074 mA/mV at tt
       (argyle-sizer size at 25a9301).
     - As R2. mc_iq.py runs at ff with ``--corner ff``.
   * - F5
     - The gate of the cascode on ``vin`` cost 1.5 to 2.3 dB of THD against
       the same netlist with the gates on vmid, and raised the input
       capacitance from 0.38 pF to 1.16 pF at 10 MHz, with the cascodes at
       the density of the pair.
     - Minor
     - The cascodes are sized as before (1 um at a gm/ID of 8), a quarter
       of the width the candidate was reviewed with, and the headroom of
       M6 is left to end before that of the tail, which turns the off
       device further off.
     - THD of the sized driver is -36.2 dB at ss and 5.6 uA (single run of
       the thd bench at 25a9301). The input capacitance was not measured
       again.
   * - F6
     - The loop gains were unequal (16.1 dB for the N loop, 20.9 dB for the
       P loop at tt), because MD2 was one finger against 60.
     - Minor
     - Both references are a twentieth of their device, and both gain
       resistors are set for 22 dB.
     - Covered by pm_loop_both in sign-off. The loop gains were not
       measured again.

Lead pair of the compensation
-----------------------------

R_C of each amplifier was one triode device, and MC1 in EN rose from
1837 ohm at rest to 3190 ohm at the loaded peak (ss, 5.6 uA), which pulled
the lead zero below the output pole and left loop_n with 60.0 degrees at ss
and 9.4 uA. The change puts a device of the other type beside each lead
device: MC1P, a PMOS with its gate on vss in an NWell on the amplifier
output, beside MC1, and MC2N, an NMOS with its gate on vdd, beside MC2. The
changed section of the line driver document, with a netlist sized by hand
(60 um of MC1P and MC2N, C_C unchanged), was reviewed before sizing, apart
from the change and given only the specification and that section. The
review ran single ngspice decks of its own and the loop, ac, dc, iq, thd,
step and rails testbenches on that netlist at tt, ss, ff, ss_cold, ss_bcs,
ff_wcs and ff_hot. It did not run Monte Carlo, the sf and fs corners or the
sizer. Its findings are L1 to L4.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - L1
     - MC2N cost loop_p its margin at ff: 58.72 degrees at 5.6 uA and
       vmid + 0.5 V, against 60.59 without it, and 57.86 degrees for both
       loops. With MC2 alone, loop_p at that point gains margin as R_C
       rises (62.9 degrees at 14 um, 54.0 degrees at 36 um), because the
       lead zero, not the output pole, carries the phase there.
     - Major
     - MC2N is dropped. EP keeps MC2 alone, and only EN has the pair.
     - pm_loop_p in sign-off (60.62 degrees at ff, 5.6 uA, signoff spec
       run at 6d6f598).
   * - L2
     - MC2N has its bulk on vss with 1.7 V to 2.5 V of back bias. It is off
       at rest at every corner, and its share at the peak follows the corner
       (R_C peak over rest 0.85 at ff, 0.37 at ss_cold against a target of
       0.56). Past the peak R_C of EP fell to 200 ohm (ss_cold,
       vmid + 0.75 V), and loop_p lost 7 to 12 degrees there.
     - Major
     - As L1.
     - As L1. The pair of EN tracks its target: R_C peak over rest of
       loop_n is 0.485 to 0.602 over tt, ss, ff and ibias (make
       loop-spread at 6d6f598), against 0.53 to 0.61 that equation 2.34
       asks in the sizing report of the same revision.
   * - L3
     - The pair lowered the closed-loop bandwidth by 1 % to 5 % against the
       same netlist without it, through the gate capacitance of MC1P on
       ``gate_n`` (ac testbench at tt, 7.5 uA, 98.46 MHz against
       100.92 MHz).
     - Minor
     - Accepted. The sizer sees the gate capacitance of both devices and
       sets C_C with it.
     - bw_3db in sign-off and the bandwidth pairs of ``make agree``.
   * - L4
     - The section said that both devices of each pair conduct at rest
       (MC2N is off) and that the device of the output's type carries most
       of it (MC1P carries more than MC1 at ss, 9.4 uA). The model text
       named only MC1 and MC2, the list of NWells left out of the model
       did not name MC1P, and no testbench reports the overdrive of the
       new device.
     - Minor
     - The text is corrected. The NWell of MC1P is left out of the model
       like the others (50 fF there moved loop_n at ff by 0.1 degree in the
       review).
     - The overdrive of MC1 and MC1P is a sizer figure (lead_overdrive_v,
       the larger of the two at every point). No testbench prints it.

Whole layout and its extraction
-------------------------------

One reviewer read the requirements and the plan, with its section on the
whole layout and its extraction under review, and worked cases on the
schematic of 690b107 as signoff writes it, in ngspice with the kit's models.
Its findings are W1 to W5. The runs named in the coverage were made on the
netlist of one instance a finger of the sizing committed with this table
(793 MOS instances), with ``signoff sim`` and ``--samples 0`` unless a row
says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - W1
     - Magic extracts every finger as a device of its own, and the kit's
       model gives one instance with ``ng`` fingers other small-signal
       values than the same fingers as instances (820 fF of gate-to-drain
       transcapacitance against 350 fF on an M8-sized device at ff and
       -40 C). Written per finger, the sizing of 690b107 lost its margins at
       ff, 5.6 uA and the loaded peak.
     - Critical
     - The netlist writer emits one instance per finger, the tables are
       swept one instance a finger at every width that the description
       allows (2, 5, 10, 25 and 50 um), and the sizer chooses each group's
       finger width from them. The margin allowance is refitted to
       4.0 degrees on the netlist of one instance a finger. Its refit on an
       extracted run waits for the extracted block.
     - On the schematic. loop_n, loop_p and thd at ff and ss in three
       forms (pm_loop_n and pm_loop_p at ff, THD at ss): the committed
       netlist of 690b107 reads 62.28 and 60.62 degrees and -35.67 dB, its
       split into instances of at most 10 um (953 instances,
       studies/split_fingers.py) 58.65 and 58.90 degrees and -34.49 dB, and
       the re-sized netlist 61.78 and 61.27 degrees and -33.31 dB. The
       split does not reproduce the review's 59.99 and 58.58 degrees and
       -33.96 dB exactly (the review's split rule is not known), but both
       fall below 60 degrees. The extracted block is not yet drawn, so the
       comparison with it is not made.
   * - W2
     - The kit draws the channel length once per instance, so per-finger
       instances average it (sigma(VGS) of an M1-sized diode 0.84 mV as one
       instance, 0.27 mV per finger), and a budget in the one-instance form
       would not match a Monte Carlo of the extracted block.
     - Major
     - The budget gives the sigma of the quiescent current in both forms
       (0.270 mA with every device one instance, which sets the window, and
       0.200 mA with every finger an instance, tt and 9.4 uA), and the
       Monte Carlo studies run on the netlist of one instance a finger.
     - On the schematic at tt. 300 samples of ``signoff sim iq`` on the
       netlist of one instance a finger read 0.212 mA and 30 seeds of
       studies/mc_iq.py 0.222 mA, so the per-finger budget is 0.94 and
       0.90 of them. ``make mc`` has not been run on this netlist, so ff
       and ss are not compared.
   * - W3
     - On the netlist of one instance a finger the testbenches take 20 to
       50 times the CPU time, and the spec stage would take at least
       20 minutes on 8 cores.
     - Major
     - Wider fingers where the kit's model allows them: the current sources
       and the PMOS input pair take 50 um fingers, and the count falls from
       953 instances at 10 um to 793. The NMOS input pair of EP stays at
       2 um (384 instances), because in 50 um fingers it needs 2.9 times
       the width for the headroom. Each Monte Carlo sample at its worst
       ibias alone is not done, because the locked rows run the whole
       deck.
     - A clean-clone CI run at d944c5f on 8 cores took 2615 s in all:
       the tables 527 s, sign-off's spec stage 1154 s and its faults 318 s.
       Every bench was timed once at ff (dc 245, loop_p 119, thd 86 and
       step 661 CPU-s before the longer solver steps). The 2-core run was
       not made.
   * - W4
     - A flat 50 fF a signal net neither protects the margin nor can be met:
       50 fF on n1 and n2 of both amplifiers took pm_loop_p to
       59.74 degrees, while capacitance on the tails, the cascode or the
       lead node raised the margins.
     - Major
     - The model gives every amplifier net its change of the least margin
       per 10 fF, and the nets that cost margin share 1 degree, so each gets
       a limit of its own in sizing.json and the sizing document (4.7 fF on
       n1 of EN, 7.4 fF on n1 of EP, 98 fF on out of EP, 227 fF on
       ``vout``). A matched group may span several rows.
     - ``studies/node_margin.py`` with 50 fF on n1 of each amplifier at ff,
       5.6 uA and the loaded peak: -0.180 degrees per 10 fF measured
       against -0.169 in the model for EP, -0.276 against -0.266 for EN. The limits of n1 lie far below what a drawn net
       carries (fb of EN alone extracted at 293 fF in the cells of
       690b107), so the layout cannot meet them as they stand, and the
       sizer must carry the extracted wiring instead (a later issue).
   * - W5
     - The rails testbench reads the supply current from vdd only and misses
       the 32.4 mA that MN sinks with ``vin`` at vss (ff_wcs, 9.4 uA).
     - Major
     - Not yet. The output line and the rails study are the work of a later
       issue.
     - None yet. project:bench:dc stands on the pending list.
   * - W6
     - The loop benches held the other feedback gate and injected voltage
       alone. Read as connected, loop_p gave 59.52 degrees at ff.
     - Major
     - Double injection, mirrors of 0.7 um, allowances refitted.
     - pm_loop_p 64.24 degrees, 62.88 drawn (5a5a547).
