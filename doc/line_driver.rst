Line driver
===========

The line driver is a class-AB unity-gain buffer on IHP SG13G2 that drives
50 ohm in parallel with 15 pF from a 3.3 V supply. Its output stage is a
common-source pair, MN (sg13_hv_nmos) and MP (sg13_hv_pmos), with both drains
on ``vout``. Each output device is driven by its own two-stage error
amplifier, EN for MN and EP for MP, as in figures 2.7 and 2.14 of the thesis
"Design and Analysis of a 3.3V, Unity-Gain, CMOS Buffer Amplifier". Lead
compensation places a cap_cmim in series with a triode MOS across each output
device, and a mirror network fed by one input current and scaled by N = 50
biases both amplifiers. The input pair of each amplifier sits on a split
tail with an rppd between its sources, which holds the loop crossover
steadier over ibias and the corners.

The output pair is built and signed off as a cell. The amplifiers,
compensation and bias network are sized by the circuit model (see below),
and the whole driver is written as a netlist from that sizing. Sign-off runs
the iq, dc, loop and ac testbenches on this schematic at tt, ss and ff. The
layout of the whole driver, and with it the extracted runs, are still open in
the pending list of sign-off.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Direction
     - Description
   * - vdd
     - supply
     - 3.3 V nominal, 3.0 V to 3.6 V
   * - vss
     - supply
     - 0 V, also the substrate
   * - vin
     - input
     - Signal input, centred on ``vmid``. The figures hold when it is driven
       from an ideal, low-impedance source, as in the testbenches.
   * - vout
     - output
     - Drives 50 ohm to ``vmid`` in parallel with 15 pF. The 50 ohm must
       stay connected, because with 15 pF alone the driver oscillates at ss
       and -40 C.
   * - fb_n
     - input
     - Feedback gate of EN. Must be joined to ``vout`` outside the cell.
   * - fb_p
     - input
     - Feedback gate of EP. Must be joined to ``vout`` outside the cell.
   * - vmid
     - input
     - Signal reference at vdd/2. It draws gate current only.
   * - ibias
     - input
     - Bias current sunk into the block, 5.6 uA to 9.4 uA (7.5 uA nominal)

The feedback gates have ports of their own because sign-off simulates the
extracted layout, where a loop that is closed inside the cell cannot be
opened by a testbench. Every closed-loop testbench joins ``fb_n`` and ``fb_p``
to ``vout``. The loop testbenches drive one of them through a series AC
source and hold the other at the DC output voltage.

Output pair
-----------

The output pair is the cell ``output_pair`` with ports ``vout gate_n gate_p
vdd vss``. Its sizes are set in designs/line_driver.toml, and the sizer takes
them as given.

.. list-table::
   :header-rows: 1
   :widths: 10 18 12 12 16 32

   * - Device
     - Model
     - W
     - L
     - Fingers
     - Guard ring
   * - MN
     - sg13_hv_nmos
     - 200 um
     - 0.45 um
     - 20 of 10 um
     - p+ tap ring in the substrate, on vss
   * - MP
     - sg13_hv_pmos
     - 600 um
     - 0.40 um
     - 60 of 10 um
     - n+ tap ring in NWell, on vdd

Each device is one multi-finger PCell of the kit (nmosHV or pmosHV) with one
dummy finger at each end. A dummy has its gate and both diffusions on the
rail, so LVS drops it. Sources sit at both ends of the active fingers, which
is why the finger count must be even. The drains of MN face the drains of MP
across the output line, and the rail of each device runs along its far side
over its guard ring, to which it is tied by a row of Via1.

The output line and both rails are drawn on Metal2 and Metal3 together. The
line must carry the 10 mA peak output current with a margin of 1.5, at
2 mA/um on each layer ("SG13G2 Process Specification", section 2.15), which
gives 3.75 um. Every source and drain strip is strapped on Metal2 and Metal3
(0.5 um each) with a column of stacked Via1 and Via2, because the busiest
strip of MN carries two fingers' share of the peak (1.5 mA with the margin).
The layout writer refuses a layout in which a line, strap, via column or
contact column is below its current. ``argyle-sizer check-layout`` reads the
GDS back and fails when a finger is off its net, a dummy is not shorted to
its rail or the output line is narrower than its current needs. The own
layout checks (rules/) judge the guard rings, LU.b and the wide-metal
spacing on the GDS alone.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Value
   * - Cell size
     - 53.06 um x 35.75 um (1897 um2)
   * - Output line and rails
     - 3.75 um on Metal2 and Metal3
   * - Vias and contacts on the busiest strip
     - 24 Via1 and 24 Via2, 29 contacts
   * - DRC, LVS, extraction, LEF
     - Pass in ``signoff run signoff/line_driver.toml``
   * - Guard rings (own check)
     - Both closed. MN has a p+ ring on vss with 30, 30, 52 and 52
       contacts (left, right, bottom, top), MP an n+ ring on vdd with 30,
       30, 127 and 127
   * - LU.b (own check)
     - 6.200 um at most from N+ to a tie, against 20 um, in the middle of
       MN, 6.2 um from the ring above and below
   * - Wide-metal spacing (own check)
     - Least margin +0.230 um on Metal1 (0.450 um beside a wide line over
       48.6 um) and +0.040 um on Metal2 and Metal3 (0.280 um against
       0.24 um over 9.9 um)

The figures are those printed by ``argyle-sizer layout``, ``make
check-layout`` and sign-off in ``make check`` at this revision. The kit's
DRC in the same sign-off run reports no error for LU.b, M1.e to M5.e, M1.f
to M5.f, TM2.b and TM2.bR, and gives no distance or margin to set beside
the own figures.

Three faults of sign-off plant layout errors in a copy of the writer. The
output shorted to vss by a Metal3 bar, and the Via1 and Via2 column of one
drain strip of MN left out, both fail LVS ("the ports vout and vss are shorted", and
"sg13_hv_nmos: 2 in the layout, 1 in the schematic", from ``signoff run
--only lvs`` on patched copies of this revision). The ring of MN left
out fails the own guard-ring check, and LU.b fails with it, because the
ring is the only tie of MN.

Cells below the top level
-------------------------

The row writer (``argyle-sizer cells``) draws every subcircuit below
line_driver from its built netlist, as rows of one-finger units of the kit's
PCells. Devices of one unit and one bulk share rows when they mirror one
another (one gate net and one source net) or when a resistor joins their
sources or drains, so the input pair of EP, the tail halves with the second
stage's source and every mirror are interleaved. Each row is mirrored about
its middle, and the units right of the middle have their drain on the left
strip. A group longer than 48 units is dealt over several rows, pairs of
units from the middle rows outwards, and the odd unit of a device with an odd
count takes the middle of a middle row of its own. The input pair of EN has
each device in a well on its own source, so its rows alternate as A B B A
and both devices share one centroid.

Every row has a dummy unit at each end, with gate, source and drain on the
row's bulk, and a guard ring of its own: a p+ ring on vss for NMOS rows and
resistors, an n+ ring in the row's NWell for PMOS rows, on vdd or on the
well's own source. Each strip reaches a Metal2 track of its net above the
row and each gate a track below it, and every net has a Metal3 spine right
of the rows, joined to its tracks by a 2 x 2 array of Via2. A resistor
(rppd) sits in a row of its own, its ends on the tracks below and above. The
degeneration resistor sits in the middle of the tail rows, whose count is
made even for it. C_C (cap_cmim) sits above the rows with both plates
brought down through Via4 and Via3 (the top plate through TopVia1 and an
island of Metal5) to Metal3 pads and two tracks. Routing stays on Metal1 to
Metal3, so Metal4 and above are left to the top level everywhere but over
C_C, whose plates are Metal5 and TopMetal1. Ports are labelled on their
spines. Each strip's Via1 and stub, each track and spine, and each Via2
array are checked against the drain current of the sizing with the margin
of the output pair.

.. list-table::
   :header-rows: 1
   :widths: 14 20 12 10 16 28

   * - Cell
     - Area
     - LU.b, greatest
     - Dummies
     - Wide spacing, least margin
     - Largest device, aspect
   * - bias_network
     - 67.36 um x 41.73 um (2811 um2)
     - 5.650 um
     - 6
     - +0.260 um (Metal2)
     - MB4, 48.60 um x 2.00 um, 24.3
   * - iq_control
     - 146.08 um x 85.90 um (12548 um2)
     - 9.050 um
     - 8
     - +0.260 um (Metal2)
     - M7, 127.32 um x 10.00 um, 12.7
   * - error_amp_p
     - 109.23 um x 458.44 um (50075 um2)
     - 17.120 um
     - 28
     - +0.260 um (Metal2)
     - M13, 73.52 um x 126.83 um, 1.73
   * - error_amp_n
     - 142.72 um x 508.40 um (72560 um2)
     - 7.150 um
     - 18
     - +0.260 um (Metal2)
     - M6, 114.36 um x 130.20 um, 1.14

The cells are drawn from the netlist of one instance a finger. The row
writer reads the consecutive instances XM1_1 to XM1_k of a device back as
one device of k fingers, so its groups and rows are those of the device,
and each unit is a one-finger PCell of the device's finger width. A row of
tall fingers (25 and 50 um) would put diffusion more than 20 um from its
ring, so such a row gets full-height tap columns joined to the ring at top
and bottom, placed mirror-symmetrically (the M12 and M13 row of error_amp_p
reaches 17.12 um from a tie with them). A group whose devices have odd
finger counts takes a row for each such device. Every cell passes the kit's
DRC and LVS (bias_network and iq_control 4 devices each, error_amp_p 13 and
error_amp_n 14, the parallel units merged), and the guard-ring check finds
every unit inside a closed ring on its rail. The figures are from
``argyle-sizer cells``, ``make check-layout`` and ``signoff run`` in a CI
run of revision 7c9b479 on a clean clone. The aspect is that of the
Activ that the largest device's units span. The units are still one-finger
PCells, so the amplifiers are larger than they need to be.

Two figures that the layout decides were estimated by hand and set beside
the extraction of the same revision, the one-finger cells of 129b42d. The wiring capacitance of ``fb`` in
error_amp_n (the gates of M2) was estimated from the area and perimeter of
the net, measured on the GDS by a short KLayout script, on GatPoly outside Activ (122 um2, 682 um), Metal1
(239 um2, 1988 um), Metal2 (566 um2, 1625 um) and Metal3 (93 um2, 266 um)
with the kit's area and fringe figures of its Magic extraction deck (87.4,
35.0, 18.2 and 12.0 aF/um2, 44.5, 39.6, 34.8 and 31.4 aF/um), 204 fF, plus
the coupling of 808 um of Metal2 track to the rail track 0.5 um away at
88 aF/um, 71 fF: 276 fF by hand against 293 fF extracted, 239 fF of it to
``tail_b``, the well of M2. In error_amp_p, where M8 and M9 share their rows,
``fb`` couples 134.5 fF to ``vin`` through the neighbouring gate tracks (of
315 fF), which the same estimate (1044 um of track at 88 aF/um on
about 1.5 sides) puts at 138 fF.

The resistors are drawn unbent, and their series resistance with the heads
is Rsh L/W plus 35 ohm um / W at each head, with the kit's typical
260 ohm/sq. The extracted sizes, run through ngspice with the kit's rppd
model at res_typ (1 V on each), give:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - Resistor
     - Drawn
     - By hand (ohm)
     - Extracted (ohm)
   * - RD1 (error_amp_n)
     - 1 um x 3.46 um
     - 970
     - 959
   * - RA1 (error_amp_n)
     - 1 um x 65.995 um
     - 17229
     - 17025
   * - RD2 (error_amp_p)
     - 1 um x 1.21 um
     - 385
     - 381
   * - RA2 (error_amp_p)
     - 1 um x 16.865 um
     - 4455
     - 4403

The extraction keeps wiring capacitance only (no wire resistance), so the
Metal1 stubs and Via1 at the heads add nothing to these figures. The
difference of about 1 % is the 6 nm that the model adds to the width.

Circuit model and sizing
------------------------

``argyle-sizer size`` reads the targets and choices of
designs/line_driver.toml and the gm/ID tables, and sizes every device of both
error amplifiers and the bias network. It writes
build/line_driver/sizing.json and sizing.rst and prints a report. The
figures in this section are predictions of the model. They are estimates
until the benches of the next step measure them.

The amplifiers are modelled as drawn below. EP is the complement of EN, with
the devices in parentheses.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Devices
     - As modelled
   * - M1, M2 (M8, M9)
     - Input pair at L = 0.5 um, M1 on ``vin`` and M2 on ``fb_n`` into the
       mirror diode. Each PMOS of EN sits in an NWell tied to its own
       source. The NMOS pair of EP has its bulk on vss.
   * - M3B (M10B)
     - Diode equal to M3 under M1, so that both halves of the pair see the
       same drain voltage.
   * - M3, M4 (M10, M11)
     - Mirror of ratio 1:2. M4 is the second stage and drives MN.
   * - M5, M6 (M12, M13)
     - Tail and second-stage source, equal in fingers, gates on V_BIAS1
       (V_BIAS2). The tail is drawn as two halves, M5A under M1 and M5B
       under M2.
   * - RD1 (RD2)
     - Degeneration resistor of rppd between the sources of the pair. It
       carries no current when the pair is balanced, and it divides the gm
       of the pair by 1 + gm RD / 2.
   * - M6C (M13C)
     - Cascode of M6 with its gate on ``vin``, in an NWell tied to its
       source. Its source sits one VSG above vin, as the tail sits one VSG
       above the pair, so M6 loses its headroom when the pair runs out of
       input range, and M6C is off with vin at vdd. A starved amplifier
       therefore cannot push its output device on against the other one.
   * - M7 (M14)
     - Quiescent-current control. A current source on V_BIAS1 (V_BIAS2) at
       the length of the tail, which feeds the reference diode.
   * - MD1 (MD2)
     - Reference diode on ``ref_n`` (``ref_p``), a twentieth of the fingers
       of MN (MP) at its length and finger width.
   * - RA1 (RA2)
     - Gain resistor of rppd from the amplifier output to the reference
       diode. Both ends sit at the diode voltage when the amplifier is
       balanced, so it carries no current there. It sets the DC gain to
       22 dB.
   * - MC1, MC1P, CC1 (MC2, CC2)
     - Lead compensation from the amplifier output (the gate of MN or MP)
       to ``vout``. R_C runs from the amplifier output to the lead node and
       C_C, a square cap_cmim, from the lead node to ``vout``. In EN, R_C is
       MC1, an NMOS with its gate on vdd, in parallel with MC1P, a PMOS with
       its gate on vss in an NWell tied to the amplifier output. In EP it is
       MC2 alone, a PMOS with its gate on vss in an NWell tied to the
       amplifier output.
   * - MB1 to MB4
     - MB1 is the NMOS diode that ``ibias`` feeds (V_BIAS2), MB2 its mirror,
       MB3 an NMOS cascode with its gate on ``vmid``, and MB4 the PMOS diode
       of V_BIAS1.

At rest the output of each amplifier sits at the voltage of its reference
diode, so MN runs as a mirror of MD1 at twenty times the current of M7, and
MP likewise of MD2 and M14. The quiescent current therefore follows
``ibias`` and the width of M7 and M14, and the offset between the amplifiers
moves it by about gm A dVos / 2. The two devices carry one current, so the
current settles between what the two references ask for, and M7 and M14 are
sized and varied together. MD1 runs with its drain at its gate and MN with
its drain at ``vout``, so MN carries 8 % (ss) to 28 % (ff) more than the
ratio, and the model reads both at their own drain voltages.

The lead pair of EN tracks MN. As MN takes more current at the loaded peak,
its gate rises, so MC1 loses gate drive and MC1P gains it. R_C therefore
falls at the peak, as 1/(gm + 1/R_L) of the output stage does, and the lead
zero moves up with the output pole. MC1 alone rose instead, from 1837 ohm at
rest to 3190 ohm at the peak (ss, 5.6 uA), which pulled the lead zero below
the output pole and raised the crossover of loop_n at the peak to 147 MHz at
ss and 9.4 uA, where its margin was 60.0 degrees. No bias node is added. At
rest both devices conduct, and at the peak MC1P carries most of the
conductance. The sizer holds the larger overdrive of the two at 0.4 V or
more at every point (lead_overdrive_v).

EP keeps MC2 alone. An NMOS beside it would have its bulk on vss with 1.7 V
to 2.5 V of back bias, so it is off at rest and its share at the peak
follows the corner rather than MP (findings L1 and L2 of the design
review).
Loop_p at ff also loses margin when R_C falls at the peak, because there
the lead zero, not the output pole, carries the phase at the crossover.

C_C across the output device holds the crossover of each loop near
gm_in / C_C, where gm_in is the degenerated gm of the pair, and the gm of the
output device then moves the second pole of the output stage rather than
the crossover. The degeneration narrows the spread of gm_in over ibias and
the corners. Both were adopted after the first netlist, whose lead
compensation sat across M4, lost its phase margin at the loaded peak (see
the compensation study below).

Each device group gets one finger width from the description's list (2, 5,
10, 25 and 50 um), and the tables hold each of these widths as an instance
of one finger, the form of the netlist. A group is first sized at the
narrowest width and then takes the widest finger that leaves its narrowest
device at least four fingers. The lead devices, M7 and M14 and the bias
network are trimmed by whole fingers, so they keep at least 16 fingers. The
bias network sits at 2 um, and each tail is rounded to a whole number of N
bias fingers that also splits into two equal halves. The output pair and
the reference diodes keep the 10 um fingers of the description.
``src/fingers.rs`` holds the split of a width into fingers and this choice,
and the netlist writer, the layout writer and the sizer all take a device's
finger width and count from there.

The sizer works in this order:

1. The tails are sized at the description's gm/ID at tt and rounded so that
   M12 is N times MB1 and M5 is N times MB4 (equations 2.37 and 2.39), with
   MB2 from equation 2.38.
2. The input pairs are sized at the description's gm/ID and widened until
   VGS plus the VDSsat of the tail is at most 0.9 V at ss, -40 C and 3.0 V
   with ibias at 9.4 uA.
3. The mirror diodes are sized at the description's gm/ID (8 for M3, 5 for
   M10), and M7 and M14 are trimmed so that each amplifier alone, at zero
   input difference, sets its output device to 1.2 mA at tt. RD1 and RD2
   are set for gm RD / 2 = 0.8 at tt, and the gain resistors then for 22 dB
   at tt, with the resistance of the reference diode in series.
4. C_C of each amplifier is found by bisection for a loop crossover at a
   target within the description's band at tt. R_C comes from the fingers
   of the lead pair. Its target is equation 2.34 for the output stage, with
   gm of the output device plus 1/R_L in place of gm, so that the lead zero
   falls on the compensated second pole of an output node that the load
   also holds, times a scale. The fingers of MC2 meet that target at rest
   at tt, and those of MC1 and MC1P are solved so that the pair meets it
   both at rest and at the loaded peak of loop_n at tt.
5. Every figure is computed at the corners of its role (see below), every
   ibias and every level of vin, and the worst of each is kept. Five
   crossover targets spaced evenly on a log scale across the band are
   tried at each of five lead scales. At every lead scale whose trials
   meet all targets but the bandwidth at some crossover, that crossover is
   raised by four halvings towards the next one of the band. The lead
   scale with the widest bandwidth there is refined once more, for EN
   alone and then for EP alone, because the two loops reach their margin
   at different crossovers. Of all trials, the sizing with the fewest
   unmet targets is kept, among equals the one with the widest least
   closed-loop bandwidth, and then the one with the largest least phase
   margin. A bandwidth that cannot be read ranks last. When the mismatch,
   not the corner spread, breaks the current window, the pair with the
   largest share goes to the next longer length.

Each corner of the description has a role, which sets the figures that are
taken there.

.. list-table::
   :header-rows: 1
   :widths: 14 22 64

   * - Role
     - Corners
     - Figures
   * - spec
     - tt, ss, ff
     - Phase margin of both loops at ``vmid`` and of each loop at its loaded
       peak, closed-loop bandwidth at ``vmid``, crossover bands,
       quiescent-current window, overdrive of the lead devices
   * - crossing
     - ss_bcs, ff_wcs
     - Phase margin of both loops at ``vmid`` and of each loop at its loaded
       peak, overdrive of MC1 and MC2
   * - headroom
     - ss_cold
     - Input headroom at ``vmid`` and the highest ibias

The crossover bands of each loop alone (20 to 70 MHz) and of both loops
(40 to 250 MHz) are held at tt and the nominal ibias, and the combined
crossover stays below the top of its band at every spec corner. They only
bound the search, and the phase margins and the bandwidth decide within
them. The mismatch budget is taken at tt. The margin of each loop must reach
the target plus an allowance for the error of the model against the loop
testbenches, 3.0 degrees for loop_n and 6.5 degrees for loop_p. The margin of
both loops together at ``vmid``, a stretch row of the specification, is held
at 60 degrees without one. The bandwidth target is the specification's bw_3db
limit of 100 MHz.

The DC operating point is solved from the tables. Each amplifier's output
settles where the cascoded source current meets the mirror and gain-resistor
currents, the reference diode settles where it takes the control current and
the gain-resistor current, and the output offset settles where MP, MN and
the load agree. At a loaded peak the amplifier of the device that is off
drives its output to the rail, where the reference diode can no longer hold
it. The model holds that output at the floor of the tables and does not
count it as an operating point without a balance.
The loop response is a nodal solution of the small-signal network of both
amplifiers, the output pair and the load. Every device is stamped with gm,
gmb and gds, with cgg less cgd between gate and source, cgd and cdb at its
operating point. The lead devices enter as the resistance of their triode
conductances in parallel, read from the triode tables at their gate drive
and back bias, with half of their gate capacitance on each side. Each tail half carries half the small
signal of the whole tail, and RD1 and RD2 join the two halves. The loop is
broken between ``vout`` and the feedback line as in the loop benches. The
network is solved once with a unit series source and once with that source
at 0 V and a unit current into ``vout``, and the two give the return ratio
by double injection. A loop is read with the other feedback gate on
``vout``, as the block is connected, at its loaded peak, where ``vout`` sits
0.5 V from ``vmid`` and the vin for it is found by secant steps. At ``vmid``
both loops share the output, so the margin there is that of both loops on
one line, and each loop alone, with the other feedback gate at AC ground,
gives the crossover that its compensation is designed for. ``vin`` is at AC
ground. The unity-gain frequency, the phase margin and p2, where the phase has fallen
135 degrees, are read from that response. The poles of equations 2.23,
2.24, 2.28 to 2.31 and the zero of 2.33 are printed beside it from the same
operating point. R2 of equation 2.17 there includes the gain resistor, which
a 1:2 mirror shows at three times its conductance at the output. Because C_C
spans the output device, the compensated poles of equations 2.30 and 2.31
are those of the output stage, with R2 as the input resistance and gm of the
output device plus 1/R_L as its transconductance.

The closed-loop response uses the same network as the ac testbench. Both
feedback gates are joined to ``vout``, and a unit source drives ``vin``, which
reaches the other input of each pair and the gates of M6C and M13C. The gain
v(vout) / v(vin) is swept from 100 kHz to 10 GHz at 100 points a decade, and
the bandwidth is read at its first falling crossing of 3 dB below the gain at
100 kHz. A gain that stays within 3 dB up to 10 GHz fails the evaluation of
the trial.

The model leaves out the gate-bulk overlap (cgg of the tables is 0.8 % low),
the capacitance of the NWells of the EN input pair, M7, MC1P and MC2, and the
parasitics of the rppd resistors. The source junction of an NMOS whose source is off the
rail is taken equal to its drain junction.

The sizing meets every target of the description in the model except the
bandwidth, whose least is 45.2 MHz (ss, 5.6 uA) against 100 MHz. At the same
ibias it is 68.9 MHz at tt and 107.8 MHz at ff. The least phase margins are
63.4 degrees for loop_n and 68.6 degrees for loop_p, both at ff, 5.6 uA and
the loaded peak, against 63.0 and 66.5 degrees with the allowances, and
74.4 degrees for both loops at ``vmid`` (ff, 9.4 uA). The input headroom is
at most 0.889 V (EN at ss, -40 C, 3.0 V and 9.4 uA), and the larger overdrive
of the lead devices is at least 0.72 V (MC1 at ss_bcs, 5.6 uA and the loaded
peak). Of the 45 trials, the one kept has a crossover target of 32.6 MHz for
each loop alone and a lead scale of 1.7.

The mirrors of both amplifiers (M3, M3B and M4 in EN, M10, M10B and M11 in
EP) are 0.7 um long. Their gate capacitance sits on n1, whose pole sets p2 of
each loop. At 1.0 um no sizing reached the margins with the allowances: the
best trial gave 62.4 degrees for loop_n and 65.6 degrees for loop_p in the
model, at a bandwidth of 37.7 MHz. With 6.0 degrees for loop_p, 0.5 um met
the margins at 45.6 MHz and 0.7 um at 46.7 MHz, and 6.5 degrees takes 0.7 um
to 45.2 MHz. Each of these is ``argyle-sizer size`` with the description
changed in those values alone. Mirrors of 0.7 um were tried once before, on
the netlist written with ``ng``, and left out because iq_mc_ff reached
5.01 mA (attempt 2 of the Bandwidth section). On the netlist of one instance
a finger, which draws the channel length once a finger, iq_mc_ff reads
3.71 mA in its 30 samples (signoff run at 5a5a547), and 300 samples at ff
read 4.58 mA at most with a sigma of 0.417 mA (``signoff sim
signoff/line_driver.toml iq --corner ff --schematic --samples 300`` at
36703d5).

The allowances come from the loop testbenches on this sizing. At ff and the
output points, ``signoff run`` at 5a5a547 reads loop_p 4.0 to 5.0 degrees and
loop_n 2.7 to 2.9 degrees below the model over the three ibias. At 5.6 uA
loop_p crosses at 107.3 MHz in the testbench where the model crosses at
89.1 MHz, while p2 agrees within 4 % (171.8 against 166.0 MHz). The cause of
the lower crossover in the model is not found. loop_p takes 6.5 degrees,
which also covers the 1.4 degrees that the drawn cells cost it (see the
section on the drawn cells), and loop_n, which the drawn cells raise, takes
3.0 degrees.

The current window is taken at 2.5 sigma of the mismatch budget, whose
offset shares are in the offset table of the sizing below. Sigma of the offset difference
is 5.14 mV at 9.4 uA, and the quiescent current moves by 0.072 mA/mV, so the
lowest and highest of 30 samples at tt lie at 0.419 mA in MP (5.6 uA) and
4.15 mA of supply (9.4 uA). The mirror of EN (M3:M4) carries 69 % of the
offset at 7.5 uA. Each pair carries two shares. VT is the Pelgrom
share of the fitted A_VT. L is the kit's draw of the channel length, which
has a fixed sigma of 3 nm for each instance whatever its area, looked up in
the length run of the tables at the pair's length, current density and VSB.
On the 0.5 um input pairs, L is the larger share. The NMOS input pair of EP runs
with 0.85 V of VSB (tt, 7.5 uA), which nearly doubles its L share. The
degeneration raises the share of the mirrors, whose current error is
referred to the input through the degenerated gm. The reference diodes and
the control sources act on the amplifier output directly, so their offsets
reach the input divided by the gain of the amplifier.

A tail half that carries more than the other pushes the difference through
RD, which offsets the input by delta I RD / 2, so the pairs M5A:M5B and
M12A:M12B are referred to the input through gm of one half times RD / 2.

The tables below are written by ``argyle-sizer size designs/line_driver.toml``,
and sign-off holds doc/sizing.rst equal to a fresh sizing in every run.
Currents are at tt with ibias at 7.5 uA and vin at ``vmid``.

.. include:: sizing.rst

Netlist
-------

``argyle-sizer netlist`` writes the driver from the description and
build/line_driver/sizing.json into build/netlist/line_driver/, one
subcircuit a file, and ``make views`` copies the files to
netlist/line_driver/, where sign-off holds them equal to a fresh build.
Every MOS is written as one instance of the kit device per drawn finger
(``XM1_1`` to ``XM1_11``, each ``ng=1``), the form in which Magic extracts
the layout. The kit's model gives one instance with ``ng`` fingers other
small-signal values than the same fingers as separate instances (on an
M8-sized device at ff and -40 C, 820 fF of gate-to-drain transcapacitance
against 350 fF, with the same DC current and gm), so a schematic in the
``ng`` form would promise margins that the extracted block does not keep
(fourth review, W1). Dummies that the layout will draw are not in the
schematic. ``argyle-sizer netlist`` prints the count of MOS instances.

.. list-table::
   :header-rows: 1
   :widths: 18 34 48

   * - Subcircuit
     - Ports
     - Contents
   * - error_amp_n
     - vdd vss vin fb out ref vbias vout
     - M1 to M6 with M3B, the tail halves M5A and M5B, M6C, RD1, RA1, MC1
       and CC1. RA1 ends at ``ref``, and CC1 at ``vout``.
   * - error_amp_p
     - vdd vss vin fb out ref vbias vout
     - M8 to M13 with M10B, the tail halves M12A and M12B, M13C, RD2, RA2,
       MC2 and CC2
   * - iq_control
     - vdd vss vbias1 vbias2 ref_n ref_p
     - M7 and MD1 on ``ref_n``, M14 and MD2 on ``ref_p``
   * - bias_network
     - vdd vss ibias vmid vbias1
     - MB1 to MB4. V_BIAS2 is the ``ibias`` node itself.
   * - output_pair
     - vout gate_n gate_p vdd vss
     - MN and MP
   * - line_driver
     - vdd vss vin vout fb_n fb_p vmid ibias
     - Includes the five files above and joins them

The first netlist had M1 and M8 draining straight to the far rail. Their
drains then sat 0.8 V to 0.9 V away from those of M2 and M9, and channel-length
modulation gave each pair a systematic offset of a few mV. The loop turned
that into 3.5 mA in each output device at tt and 7.5 uA, against the 1.2 mA
that the model predicted, and 6.04 mA of supply at 9.4 uA. With M3B and M10B
under M1 and M8, both halves of each pair see one drain voltage. The model
gives both halves that same voltage, and the loop model stamps the added
diodes. MN then carries 1.25 mA at tt and 7.5 uA against 1.20 mA predicted.

Fingers and the form of the netlist
-----------------------------------

The margins of the sizing of 690b107, which was sized on tables of two 2 um
fingers in one instance and written with ``ng``, were measured again in the
form that Magic extracts. Each run is ``signoff sim`` on the schematic with
``--samples 0``. The split is the committed netlist of 690b107 with every
device cut into instances of at most 10 um on the 10 nm grid
(``python3 studies/split_fingers.py``, 953 instances). The re-sized netlist
is the one committed here, sized on tables of one instance a finger (793
instances).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure (worst of ibias and input point)
     - Committed at 690b107
     - Split at 10 um
     - Re-sized
   * - pm_loop_n at ff, degrees
     - 62.28
     - 58.65
     - 61.78
   * - pm_loop_p at ff, degrees
     - 60.62
     - 58.90
     - 61.27
   * - pm_loop_n at ss, degrees
     - 76.35
     - 73.71
     - 75.54
   * - pm_loop_p at ss, degrees
     - 74.88
     - 72.24
     - 82.15
   * - thd at ff, dB
     - -42.55
     - -40.72
     - -39.09
   * - thd at ss, dB
     - -35.67
     - -34.49
     - -33.31

Every margin of the split lies below the committed one by 1.7 to 3.6
degrees, and both loops miss 60 degrees at ff, so a sizing on the ``ng``
form promises margins that the drawn block does not keep. The figures of
this table were read by the loop testbenches of that revision, which held
the other feedback gate at AC ground and took the voltage injection alone at
vin 0.5 V from ``vmid``, so they read both loops high (see the sizing
section).

The kit's model also makes the finger width matter on its own. At gm/ID =
10 /V the short NMOS (L = 0.5 um) carries 4.73 uA/um in 2 um fingers and
3.72 uA/um in 50 um fingers at tt and 27 C, and near threshold at ss and
-40 C the ratio reaches 2.7. PMOS and NMOS of 2 um length change by less
than 5 %. The summary of the tables gives the figure at every length and
width. The sizer therefore sizes each group at every width before it takes
one, and the NMOS input pair of EP stays at 2 um (192 fingers each of M8 and
M9), while the current sources, the PMOS input pair of EN and the cascodes
take 25 or 50 um.

Simulation time
~~~~~~~~~~~~~~~

Every device of the kit is evaluated once a finger, so the testbenches take
far longer on this netlist. Each bench below was run once at ff with
``signoff sim ... --schematic --samples 0 -j 1`` on the netlist committed at
7c9b479 (793 MOS instances), with the machine shared by other runs (load 1 to
13 on 8 cores), against the one-instance netlist of 690b107 where it was
timed.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Testbench
     - CPU s, 690b107
     - CPU s, 793 instances
     - Figures at ff
   * - iq
     -
     - 20
     - iq_ma 3.13 mA
   * - dc
     - 3.8
     - 245
     - swing_vpp 1.716 V
   * - loop_n
     - 3.0
     - 52
     - pm 61.78 degrees at worst
   * - loop_p
     - 2.7
     - 119
     - pm 61.27 degrees at worst
   * - loop_both
     -
     - 127
     - pm 60.37 degrees at worst
   * - ac
     -
     - 44
     - f3db 100.8 MHz at worst (15 pF)
   * - thd
     - 5.6
     - 86
     - thd_db -39.09 dB
   * - step
     - 16.8
     - 661
     - settle_ns 13.98 ns

thd and step were then allowed longer solver steps. The largest step of the
thd transient went from 0.78125 ns to 1.5625 ns (``linearize`` still
resamples 1024 points), which moved thd_db by 0.0002 dB at ff and
0.0024 dB at ss and took about two thirds of the CPU time (58 CPU-s instead of
88 at ff). The largest step of the step transient went from
0.05 ns to 0.2 ns, which moved settle_ns at ff by 0.01 ns and took 221 CPU-s
instead of 661. Each pair was run on the same deck in ngspice outside
sign-off. The loop testbenches then took double injection, which runs two AC
sweeps a point, and loop_n and loop_p a DC search of vin for the output point.
loop_p took 152 CPU-s at ff on the netlist of 25833bd (``signoff sim`` with
the decks of a12344b), against 119 before. Wider fingers cut the count further, but the input pair of EP must
stay at 2 um, where it holds 384 of the 793 instances.

Wiring limits
~~~~~~~~~~~~~

The sizer gives each amplifier net the change of the least phase margin of
loop_n and loop_p for 10 fF to ground on that net alone, over every point
that it judges the margins at. The nets that lower either loop share the
1 degree that all wiring together may cost, an equal share each, with no
limit above 1 pF, and a model run with every net at its limit checks the
sum. The table is in the sizing below, and the limits are written to
sizing.json under ``node_margins`` for the layout. The mirror nodes are the
tight ones: n1 of EN costs loop_n 0.36 degrees and n1 of EP costs loop_p
0.24 degrees per 10 fF, so their limits are 3.8 fF and 5.6 fF. Capacitance
on the tails and on the lead node of each amplifier raises the margins. In
the block every feedback gate is on ``vout``, and double injection reads
wiring on ``fb`` exactly as wiring on ``vout``. Limits of a few femtofarads cannot be met by a drawn net (``fb`` of
EN alone extracted at 293 fF in the cells of 690b107), so the extracted
wiring must enter the sizing itself.

Two nets were checked against the bench on the sizing of 5a5a547.
``python3 studies/node_margin.py --amp ep --node n1`` adds 50 fF from n1 of
EP to ground and runs loop_p at ff, 5.6 uA and its output point, ``vout`` at
``vmid`` + 0.5 V, with and without it, and ``--amp en`` does the same for n1
of EN with loop_n at ``vout`` = ``vmid`` - 0.5 V.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Net
     - pm bare, degrees
     - pm with 50 fF, degrees
     - Measured, degrees per 10 fF
     - Model, degrees per 10 fF
   * - n1 of EP (loop_p)
     - 64.24
     - 63.00
     - -0.249
     - -0.239
   * - n1 of EN (loop_n)
     - 60.65
     - 58.81
     - -0.368
     - -0.359

Testbenches
-----------

The testbenches are plain ngspice decks under benches/. Each instantiates
``line_driver``, takes vdd from ``{vdd}`` and the load from ``{rload}`` and
``{cload}`` returned to ``vmid``, and feeds ``ibias`` from a supply of its
own, so the supply current of the driver holds none of it. Sign-off supplies
the models, the corner and the temperature. Every deck steps ibias through
5.6, 7.5 and 9.4 uA with ``alterparam`` and ``reset``.

.. list-table::
   :header-rows: 1
   :widths: 14 44 42

   * - Testbench
     - Method
     - Figures
   * - iq
     - Operating point with vin at ``vmid`` and the load connected
     - iq_point_ma at each ibias and iq_ma, the greatest, printed once so
       that each Monte Carlo sample has one value. The overdrive (vgs less
       vth) of MC1 and MC2 and the drain currents of MN and MP.
   * - dc
     - DC sweep of vin in 1 mV steps into 50 ohm, from ``vmid`` down to 0
       and then from ``vmid`` up to vdd, so that each sweep starts from the
       operating point
     - swing_point_vpp at each ibias and swing_vpp, the least. The swing is
       twice the farthest swept point from ``vmid`` that lies nearer than
       the nearest point with 50 mV or more of error, less half a step for
       the rounding of the swept values.
   * - loop_n, loop_p
     - The block is connected as in use, with the other feedback port on
       ``vout``. The loop is broken between ``vout`` and the feedback port
       of the loop under test by double injection: a series voltage source
       gives Tv = -v(vout) / v(fb), a shunt current source into ``vout``
       gives Ti, the ratio of the currents into the two sides, and
       T = (Tv Ti - 1) / (Tv + Ti + 2). Swept from 1 Hz to 10 GHz at 100
       points a decade. vin at 0.5 V from ``vmid`` (below it for loop_n,
       above it for loop_p), and at the vin that puts ``vout`` at 0.5 V from
       ``vmid``, found by a DC sweep of vin in 10 mV steps from 0.45 V to
       0.8 V past ``vmid``. The run stops with an error when ``vout`` does
       not cross its target in that sweep.
     - pm_deg, ugf_mhz and p2_mhz at each of the six points. pm_deg is
       180 degrees plus the unwrapped phase of T at the crossover. p2 is
       where the phase has fallen 135 degrees from its value at 1 Hz, the
       low-frequency phase of any loop whose first pole lies above 1 kHz. A
       loop whose phase at 1 Hz lies more than 45 degrees from zero is
       positive feedback, and the deck prints -180 degrees for it.
   * - loop_both
     - As loop_p, with both feedback ports on the broken line, at ``vmid``
       and at vin 0.5 V either side of it. At ``vmid`` both loops share the
       output, and this deck gives the margin there.
     - pm_deg and ugf_mhz at each of the nine points
   * - ac
     - AC sweep from 100 kHz to 10 GHz, 100 points a decade, with ``fb_n``
       and ``fb_p`` joined to ``vout`` and the signal on vin at ``vmid``.
       The gain is v(vout) / v(vin).
     - f3db_mhz and peak_db at each ibias. f3db is the first frequency at
       which the gain is 3 dB below its value at 100 kHz, and peak_db is the
       greatest gain above that value, 0 when there is none. A gain that
       does not fall 3 dB within the sweep fails the run.
   * - thd
     - Transient of a 1 V p-p sine at 5 MHz about ``vmid`` (vpp and fin
       from sign-off). The first period settles, and the next four are
       linearized onto 1024 points for an FFT with a rectangular window, so
       that harmonic k falls on bin 4k.
     - thd_point_db at each ibias and thd_db, the worst, printed once. It is
       20 log10 of the root sum of the 2nd to 9th harmonic over the
       fundamental. An output without a fundamental fails the run.
   * - step
     - Transient of a 1 V step (vstep from sign-off) from vmid - 0.5 V to
       vmid + 0.5 V at 100 ns and back at 400 ns, with 1 ns edges
     - rise_ns, fall_ns and settle_point_ns, the worse edge, at each ibias,
       and settle_ns, the worst, printed once. Each runs from the 50 % point
       of the input edge to the last time that the output lies 5 % of the
       step (50 mV) from its value 5 ns before the next edge.

tests/benches.rs runs every deck on behavioural stand-ins whose figures
follow by hand, and compares each printed figure. The loop stand-in has two
loops of two poles each (1.59 MHz and 159 MHz) with DC gains of 60 and 24,
1 mohm of output resistance and 1 pF on each feedback port. Each loop is on at
``vmid`` and on its own side of it, and off 0.25 V past ``vmid`` on the other
side, as a loaded peak turns the other output device off. loop_n must read
the first loop (84.36 MHz, 63.16 degrees, p2 at 162.3 MHz), loop_p the second
(37.16 MHz, 79.31 degrees), and loop_both their sum at ``vmid`` (109.98 MHz,
56.19 degrees) and each loop alone at the peaks, within 0.5 % and 0.2
degrees. The vin found for ``vout`` at 0.5 V from ``vmid`` must be
0.5 (1 + 1 / A) within 0.1 mV. A loaded stand-in has loop P alone with 20 ohm
of output resistance and 20 pF on each feedback port. Both gates load
``vout``, which divides the gain by 1.4 and adds a pole at 202.6 MHz, so
loop_p must read 26.63 MHz and 76.43 degrees. Two planted bugs must fail on
it: the voltage injection alone (79.55 degrees) and ``fb_n`` held at AC
ground (79.05 degrees). The loop stand-in with its output inverted must read
-180 degrees in every loop deck. The dc
stand-ins clip at a distance from ``vmid`` that grows or shrinks with ibias,
and the iq stand-ins draw a current from vdd that grows or shrinks with
ibias, so that the least and the greatest pick are checked in both orders.
The iq stand-ins also hold MC1, MC2, MN and MP as kit devices on supplies of
their own, whose overdrive and drain current are compared with a second deck.

The ac stand-in closes one loop of two poles through both feedback ports,
three parts of its error through ``fb_n`` and one through ``fb_p``. Its DC
loop gain is proportional to ibias, its first pole lies on 1 kohm, and its
second pole is its own output resistance in parallel with the 50 ohm load,
with the 15 pF of the deck. The closed loop is then second order, and f3db
and the peaking follow from the natural frequency and damping at exactly
3 dB down. With a first pole at 10.6 MHz and 150 ohm of output resistance
(load pole 283 MHz), a gain of 20 per uA gives 375.9, 456.8 and 526.0 MHz
with 1.28, 2.17 and 2.94 dB of peaking, and a gain of 3 per uA gives 64.09,
85.61 and 108.3 MHz with none. The figures must agree within 0.1 % and
0.01 dB, and peak_db must read exactly 0 for the flat case. With both poles
moved past 10 GHz the deck must fail on the meas of f3db.

The thd stand-ins have the transfer x + a2 x^2 + a3 x^3 about ``vmid``,
with a3 = 0.1 / V^2 and a2 = 0.08 / V at 7.5 uA, growing with ibias in one
and shrinking in the other. Driven by 0.5 V of amplitude, the 2nd harmonic
is a2 / 8, the 3rd 3.125 mV and the fundamental 509.4 mV, which gives
-35.98, -33.74 and -31.92 dB for the growing case. Every point and the worst
must agree within 0.05 dB, and both cases read within 0.005 dB. ngspice's
``fourier`` on the same stand-in reads -33.732 dB at 7.5 uA against
-33.733 dB from the deck. A stand-in whose output stays at ``vmid`` must
fail the deck.

The step stand-ins are one pole of 1 pF charged through a conductance that
depends on the direction of the output, so that rising and falling edges
settle differently: 5 ns times ibias / 7.5 uA rising against 3 ns falling in
one, 3 ns rising against 5 ns times 7.5 uA / ibias falling in the other.
After a 1 ns ramp the error of a pole tau is (tau / T)(e^(T / tau) - 1)
e^(-t / tau) of the step, so it reaches 5 % at tau ln(20 (tau / T)
(e^(T / tau) - 1)), less T / 2 from the 50 % point of the input. That gives
11.195, 14.987 and 18.780 ns rising and 9.001 ns falling for the first
stand-in. Every edge, point and worst must agree within 0.02 ns, and all
read within 0.001 ns. An output that never moves must fail the deck.

Measured on the schematic
-------------------------

The figures below come from ``signoff run signoff/line_driver.toml`` on the
sizing of 5a5a547 with the testbenches of a12344b. Each is the worst over
ibias of 5.6, 7.5 and 9.4 uA and, for the loops, over both points of each
deck.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 14 22

   * - Row
     - tt
     - ss
     - ff
     - Limit
     - Result
   * - iq (mA)
     - 3.007
     - 2.947
     - 3.054
     - below 5
     - met
   * - swing (V p-p)
     - 1.340
     - 1.102
     - 1.722
     - at least 1.0
     - met
   * - pm_loop_n (degrees)
     - 68.6
     - 74.9
     - 60.6
     - at least 60
     - met
   * - pm_loop_p (degrees)
     - 73.2
     - 72.0
     - 64.2
     - at least 60
     - met
   * - thd (dB)
     - -37.64
     - -34.95
     - -40.72
     - below -30
     - met
   * - bw_3db (MHz)
     - 74.2
     - 48.9
     - 123.6
     - at least 100
     - missed
   * - pm_loop_both (degrees)
     - 69.3
     - 74.9
     - 61.6
     - at least 60 (stretch)
     - met
   * - bw_10p (MHz)
     - 68.7
     - 46.5
     - 111.9
     - at least 100 (stretch)
     - missed
   * - peaking (dB)
     - 0.021
     - 0.018
     - 0.024
     - at most 1 (stretch)
     - met
   * - settle_5pct (ns)
     - 13.08
     - 14.51
     - 11.28
     - within 29.8 (stretch)
     - met
   * - swing_wide (V p-p)
     - 1.340
     - 1.102
     - 1.722
     - at least 1.5 (stretch)
     - missed

iq_mc is met: the greatest of 30 samples at tt is 3.50 mA and sigma is
0.235 mA. thd_mc is met with -34.77 dB. At ff, iq_mc_ff reads 3.71 mA at
most, and at ss thd_mc_ss reads -32.72 dB at worst, 2.72 dB inside the
limit.

The least margins lie at ff, 5.6 uA and the output points, where ``vout``
sits 0.5 V from ``vmid``: 60.6 degrees for loop_n and 64.2 degrees for
loop_p. At the input points, vin 0.5 V from ``vmid``, they are 0.6 and 0.3
degrees higher. pm_loop_both is least at vin = vmid - 0.5 V, where it reads
loop_n, and is 72.1 degrees at ``vmid``. The swing is set by the gain of the
amplifiers, 22 dB, at which the error of the output reaches 50 mV when the
gate of the conducting device has moved by about 50 mV times that gain. The
stretch row swing_wide is missed with it.

The closed-loop bandwidth at each ibias with 15 pF is below. Peaking stays
below 0.03 dB everywhere.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - 5.6 uA
     - 7.5 uA
     - 9.4 uA
   * - tt
     - 74.2 MHz
     - 98.4 MHz
     - 126.8 MHz
   * - ss
     - 48.9 MHz
     - 63.7 MHz
     - 79.1 MHz
   * - ff
     - 123.6 MHz
     - 166.2 MHz
     - 215.4 MHz

bw_3db misses at tt (5.6 and 7.5 uA) and at ss. The next section gives the
cause and what was tried. Its figures come from the netlist of 6d6f598,
written with ``ng``, and its bound has not been worked again since.

Measured with the drawn cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make drawn-loops`` runs loop_n and loop_p at ff on the top level of the
schematic with the extracted netlists of the five drawn cells in place of
their subcircuits (wiring capacitance only). The top level itself is not
drawn, so its wiring and the output line are not in these figures. The run
below is on the sizing of 5a5a547.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Point at ff (5.6, 7.5, 9.4 uA)
     - Schematic, degrees
     - Drawn cells, degrees
     - Change, degrees
   * - loop_p, vin = vmid + 0.5 V
     - 64.58, 64.99, 65.45
     - 63.17, 64.64, 65.87
     - -1.41, -0.35, +0.42
   * - loop_p, vout = vmid + 0.5 V
     - 64.24, 64.67, 65.03
     - 62.88, 64.40, 65.54
     - -1.36, -0.27, +0.51
   * - loop_n, vin = vmid - 0.5 V
     - 61.25, 62.65, 64.16
     - 67.58, 69.28, 71.00
     - +6.33, +6.63, +6.84
   * - loop_n, vout = vmid - 0.5 V
     - 60.65, 62.10, 63.59
     - 67.03, 68.78, 70.47
     - +6.38, +6.68, +6.88

The drawn cells cost loop_p 1.4 degrees at its least point, 5.6 uA, and
raise loop_n by 6.3 to 6.9 degrees. The rise of loop_n comes from the wiring
of error_amp_n, which moves p2 of loop_n from 135 MHz to 159 MHz at 5.6 uA
and the output point. With error_amp_n alone extracted, on the sizing of
25833bd, loop_n read 65.06 degrees against 58.91 on the schematic, so the
cause lies in that cell. It has not been narrowed to one net.

Bandwidth
---------

bw_3db is the one binding row that the schematic misses. On the netlist of
6d6f598, written with ``ng``, the least was 53.2 MHz at ss and 5.6 uA
(signoff run at 6d6f598). On the netlist of one instance a finger it was
42.3 MHz (CI run at d944c5f), and with the mirrors of 0.7 um it is 48.9 MHz
(signoff run at 5a5a547), the figure that the pending list carries. This
section gives what spreads the loops, the three attempts to close the row and
the bound that they leave, all on the netlist of 6d6f598.

Above its first pole the loop gain of one amplifier is close to
gm_in / (s C_C) times the output factor A / (1 + A), where A = gm R_L of its
output device, because C_C holds the amplifier output to ``vout`` and MN or
MP then divides that swing by 1 + A. With both loops closed at rest the two
amplifiers share the load, and the loop gain becomes
(w_n A_n + w_p A_p) / (s (1 + A_n + A_p)), with w = gm_in / C_C of each
amplifier. The closed-loop bandwidth therefore follows both loops at rest,
about 1.4 times the sum of their crossovers on this netlist, while each
margin is set by one loop alone at its loaded peak, where its output device
carries the load current and the other device is off.

Spread of the crossover
~~~~~~~~~~~~~~~~~~~~~~~

The crossovers of each loop alone in MHz, measured by the loop testbenches
(signoff run at 6d6f598) and predicted by the model (``argyle-sizer size``
at 6d6f598), at rest and at the loaded peak:

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Loop
     - tt 5.6 uA
     - tt 9.4 uA
     - ss 5.6 uA
     - ss 9.4 uA
     - ff 5.6 uA
     - ff 9.4 uA
   * - loop_n measured
     - 24.9 / 64.4
     - 37.3 / 82.6
     - 17.7 / 47.6
     - 27.2 / 61.9
     - 36.3 / 88.6
     - 52.2 / 110.9
   * - loop_n model
     - 24.9 / 57.9
     - 36.5 / 75.1
     - 17.5 / 42.2
     - 26.4 / 54.7
     - 36.5 / 80.6
     - 52.1 / 102.9
   * - loop_p measured
     - 27.5 / 78.8
     - 40.6 / 111.5
     - 19.9 / 68.3
     - 30.5 / 106.9
     - 39.3 / 100.0
     - 55.6 / 131.6
   * - loop_p model
     - 26.7 / 68.2
     - 39.0 / 97.8
     - 18.4 / 55.9
     - 28.2 / 88.8
     - 37.1 / 85.1
     - 53.0 / 115.1
   * - loop_both at rest, measured
     - 53.8
     - 82.6
     - 39.8
     - 64.3
     - 75.1
     - 109.0
   * - loop_both at rest, model
     - 52.5
     - 78.6
     - 37.7
     - 59.6
     - 72.5
     - 104.8

The worst single-loop crossover at a peak (loop_p at ff and 9.4 uA,
131.6 MHz) is 3.3 times the least sum at rest (loop_both at ss and 5.6 uA,
39.8 MHz), against 3.9 before the lead pair (84fc8a5). The shares, measured
by ``make loop-spread`` on the netlist of 6d6f598 and predicted by the
sizing (the table of gm_in, C_C, output factor and R_C in the sizing above):

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Share
     - Measured
     - Model
     - Where
   * - Output factor, peak over rest, loop_n (loop_p)
     - 2.02 (2.10)
     - 2.00 (2.15)
     - ss, 5.6 uA
   * - R_C, peak over rest, loop_n (loop_p)
     - 0.49 (1.33)
     - 0.48 (1.33)
     - ss, 5.6 uA
   * - gm_in, ff over ss, loop_n (loop_p)
     - 1.36 (1.42)
     - 1.37 (1.41)
     - rest, 5.6 uA
   * - Output factor, ff over ss, loop_n (loop_p)
     - 1.32 (1.26)
     - 1.32 (1.31)
     - rest, 5.6 uA
   * - C_C, ff over ss
     - 0.82
     - 0.82
     - rest
   * - gm_in, 9.4 uA over 5.6 uA, loop_n (loop_p)
     - 1.25 (1.24)
     - 1.24 (1.25)
     - tt, rest
   * - Output factor, 9.4 uA over 5.6 uA, loop_n (loop_p)
     - 1.19 (1.20)
     - 1.19 (1.17)
     - tt, rest

R_C of each amplifier at rest and at its loaded peak, with the target of
equation 2.34 for the output stage loaded by R_L, at 5.6 uA (ohm; measured by
``make loop-spread``, model and target from the sizing, both at 6d6f598):

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - loop_n, measured / model
     - loop_p, measured / model
     - Target, loop_n / loop_p
   * - tt
     - 1368 / 1367 at rest, 698 / 696 at the peak
     - 787 / 787 at rest, 952 / 954 at the peak
     - 709 / 481 at rest, 383 / 245 at the peak
   * - ss
     - 1701 / 1711 at rest, 826 / 823 at the peak
     - 1148 / 1146 at rest, 1520 / 1527 at the peak
     - 714 / 485 at rest, 393 / 247 at the peak
   * - ff
     - 1006 / 1000 at rest, 557 / 557 at the peak
     - 538 / 538 at rest, 611 / 611 at the peak
     - 702 / 477 at rest, 372 / 244 at the peak

The model reproduces R_C within 1 %, both where it falls (the pair of EN)
and where it rises (MC2 alone), because both come from the triode tables at
the operating point. A test of the model holds the pair against the
operating point of ngspice at tt within 10 % (lead_pair_against_ngspice). R_C
of loop_n now falls at the peak by about the ratio of its target. R_C is
about twice the target at rest, because the lead scale of 1.7 gave the
widest bandwidth.

The second pole
~~~~~~~~~~~~~~~

``studies/p2_nodes.py`` adds 20 fF to each node of the amplifier under test
and reads how far p2 moves (committed netlist at e3d86c0, loop_n at ff and
5.6 uA at rest and at the peak, loop_n at ss and 9.4 uA at the peak, loop_p
at ff and 5.6 uA at the peak). The share of each node is its own capacitance
(driven at 100 kHz) times d(1/p2)/dC. The mirror node ``n1`` carries 54 % to
73 % of 1/p2 (32 % at ss, 9.4 uA), ``vout`` 35 % to 55 % and the amplifier
output 17 % to 33 %. Capacitance on ``tail_b`` and on the lead node raises
p2, because it bypasses RD and R_C as a lead. ``n1`` holds the gates of the
mirror (about 300 fF of its 500 fF in EN) and the drain of the fed input
device. The mirror at 0.5 um and half its width takes ``n1`` to 277 fF and
raises p2 of loop_n at ff by half.

The mirrors set both p2 and most of the mismatch of the quiescent current
(49.7 % of the offset budget is M3:M4). At a given current, the capacitance
of a mirror grows with its gate area while its mismatch falls only as the
square root of it, so the pole and the spread of iq trade against each
other, and the 300-sample spread of iq at ff decides (attempts 2 and 3
below).

Attempts
~~~~~~~~

Each attempt is a sizing by ``argyle-sizer size`` from a description that
differs from designs/line_driver.toml only in the keys named, checked by
``signoff run signoff/line_driver.toml --only spec`` on its netlist, by
``signoff sim signoff/line_driver.toml iq --schematic --corner ff --samples
300``, and by ``studies/crossings.py``. Figures are the worst over ibias and
both levels of vin. The table before the lead pair (84fc8a5) is the start of
the issue and not an attempt.

.. list-table::
   :header-rows: 1
   :widths: 24 10 10 10 10 10 12 14

   * - Attempt
     - bw_3db MHz
     - pm_loop_n deg
     - pm_loop_p deg
     - iq mA
     - thd dB
     - iq at ff, 30 / 300 samples, mA
     - Result
   * - Before, 25a9301
     - 50.2
     - 60.03
     - 60.59
     - 3.24
     - -36.17
     - 4.40 / 4.83
     - the start
   * - 1: the lead pair in EN, the sizer widening the bandwidth under the
       margins with the allowance, and the crossings in its corners
       (6d6f598, committed)
     - 53.2
     - 62.28
     - 60.62
     - 3.24
     - -35.67
     - 4.01 / 4.67
     - kept; every other row met
   * - 2: 1 with both mirrors at 0.7 um (c43d6be)
     - 65.0
     - 63.53
     - 62.58
     - 3.22
     - -36.86
     - 5.01 / 6.61
     - iq_mc_ff missed
   * - 3: 2 with the degeneration at gm RD / 2 = 0.5 (c43d6be with
       degeneration = 0.5)
     - 60.2
     - 63.84
     - 63.51
     - 3.21
     - -36.00
     - 4.70 / 6.11
     - iq at ff missed in 300 samples

The sizings of attempts 2 and 3 came from the search of c43d6be, which
refined only one lead scale. Four more variants of attempt 3 were run the
same way. With the EP mirror at 0.5 um as well, bw_3db reached 66.4 MHz but
iq at ff reached 4.90 mA in 30 and 6.26 mA in 300 samples, and thd_mc_ss
-31.98 dB. With the EN mirror back at 1 um and the EP mirror at 0.5 um
(0.7 um), bw_3db was 56.3 MHz (51.5 MHz), iq at ff 4.92 mA (4.76 mA) in 300
samples, but thd at ss fell to -28.69 dB (thd_mc_ss to -28.74 dB), because
the two mirrors no longer match in length. Both mirrors at a gm/ID of 4 and
1 um gave 45.2 MHz in the model and 5.18 mA at ff in 300 samples.

Bound
~~~~~

The worst single-loop crossover at a peak, f_peak, must stay below about
beta p2 for 60 degrees, and the closed-loop bandwidth at ss and 5.6 uA is
about kappa times the sum of both rest crossovers there. On this netlist
beta = 0.65 (loop_p at ff, 5.6 uA, 100.0 MHz against p2 = 152.8 MHz at
60.6 degrees) and kappa = 1.41 (53.2 MHz against 17.7 + 19.9 MHz). Both the
least bandwidth and the binding margin sit at 5.6 uA, and p2 grows with
ibias as the crossover does, so the bound is taken at 5.6 uA. With R =
f_peak at ff over the least rest sum at ss (100.0 MHz over 39.8 MHz, 2.5),

    bw_3db <= kappa beta p2 / R.

R is the product of the spread of w = gm_in / C_C from ss to ff and of the
output factor from both loops at rest to one loop at the peak:

    R = (w_ff / w_ss) (A_pk / (1 + A_pk)) / (2 A_rest / (1 + 2 A_rest)).

The least that this topology can reach with 50 ohm and iq below 5 mA follows
from three limits. C_C spreads 1.22 from ss to ff (cap_wcs against cap_bcs).
gm_in spreads at least as RD does once the degeneration is complete, 1.22
from ss to ff (res_wcs against res_bcs), and the two corners go together in
every spec corner. So w_ff / w_ss >= 1.48. At the peak the conducting device
carries about 10 mA, so A_pk is 1.3 (ss) to 1.9 (ff) and A_pk / (1 + A_pk)
is at least 0.63 at ff. At rest, iq below 5 mA leaves at most about 2.3 mA in
each output device, where gm at ss is about 12.5 mS (gm scaled as the square
root of the current from 7.8 mS at 0.87 mA), so A_rest = 0.63 and
2 A_rest / (1 + 2 A_rest) = 0.56. The least ratio is therefore
1.48 x 0.63 / 0.56 = 1.67, and the bandwidth bound with the p2 of this
netlist is 1.41 x 0.65 x 152.8 MHz / 1.67 = 84 MHz at ss and 5.6 uA. It would
need p2 of loop_p at ff of at least 182 MHz to reach 100 MHz, and that p2
was reached only with the shorter mirrors, whose spread of iq breaks the
5 mA row.

The design stops well short of the ideal ratio because iq cannot sit near
5 mA. The mismatch spread of iq at ff (sigma 0.47 mA in 300 samples) keeps
the nominal output current at 1.2 mA, which gives A_rest of 0.37 to 0.39 at
ss, and the degeneration of gm RD / 2 = 0.8 leaves gm_in spreading 1.36 to
1.42. With C_C spreading 1.22, R is 1.73 x 0.63 / 0.43 = 2.5 for loop_p, as
measured. Closing the row needs a lower spread of iq (a smaller
mirror share at the same mirror capacitance) or a second pole that does not
sit on the mirror.

Crossings
~~~~~~~~~

``make crossings`` on the netlist of 6d6f598 runs loop_n, loop_p and ac at
ss_bcs, ff_wcs and ss_cold. The least margins are 70.0 degrees for loop_n
(ss_bcs, vmid - 0.5 V, 5.6 uA) and 67.3 degrees for loop_p (ss_bcs,
vmid + 0.5 V, 9.4 uA), where MC1 alone had 52.9 degrees for loop_n at
ss_bcs and 9.4 uA before. The closed-loop bandwidth misses at three points,
the least being 73.8 MHz at ss_bcs and 5.6 uA. ss_bcs and ff_wcs are in the
sizer's corners for the margins and the overdrive of the lead devices.

On the netlist of one instance a finger (``python3 studies/crossings.py
--netlist netlist/line_driver`` at 6fc3aa2, 3 minutes 38 seconds with three
runs at once) the least margins are 68.9 degrees for loop_n (ss_bcs,
vmid - 0.5 V, 5.6 uA) and 69.6 degrees for loop_p (ff_wcs, vmid + 0.5 V,
5.6 uA), and the bandwidth misses at 8 of 9 points, the least being
57.6 MHz at ss_bcs and 5.6 uA.

Agreement with the model
------------------------

``argyle-sizer agree`` sets the crossover and p2 predicted in
build/line_driver/sizing.json beside the values that sign-off measured
(spec/values.csv), for each corner, ibias and point, and marks a pair more
than 30 % apart as a miss. loop_both is compared on its crossover only,
because the limits carry no p2 row for it. The closed-loop bandwidth at
``vmid`` (closed, f3db) is compared with bw_3db of the ac testbench at each
spec corner and ibias. ``make check`` prints the table after sign-off.

Made by ``argyle-sizer agree`` with the values of the signoff run at 5a5a547,
on the schematic, the table holds 54 pairs with no miss, and predicted over
measured lies between 0.780 and 1.014. The decks' points at vin 0.5 V from
``vmid`` and each loop alone at ``vmid`` are not paired, because the sizer
predicts the one and no deck reads the other. The model reads the bandwidth
0.78 to 0.93 of the measured value and the crossover at the loaded peak 8 %
to 21 % low, while p2 agrees within 4 %. The pairs at 7.5 uA are below.

.. list-table::
   :header-rows: 1
   :widths: 10 12 10 10 18 18 12

   * - Corner
     - Point
     - Loop
     - Figure
     - Predicted (MHz)
     - Measured (MHz)
     - Ratio
   * - tt
     - rest
     - closed
     - f3db
     - 87.30
     - 98.35
     - 0.888
   * - tt
     - rest
     - both
     - ugf
     - 67.48
     - 68.98
     - 0.978
   * - tt
     - peak_n
     - n
     - ugf
     - 71.19
     - 78.59
     - 0.906
   * - tt
     - peak_n
     - n
     - p2
     - 149.25
     - 149.73
     - 0.997
   * - tt
     - peak_p
     - p
     - ugf
     - 91.99
     - 108.31
     - 0.849
   * - tt
     - peak_p
     - p
     - p2
     - 190.49
     - 192.78
     - 0.988
   * - ss
     - rest
     - closed
     - f3db
     - 57.39
     - 63.68
     - 0.901
   * - ss
     - rest
     - both
     - ugf
     - 50.22
     - 53.02
     - 0.947
   * - ss
     - peak_n
     - n
     - ugf
     - 51.46
     - 57.76
     - 0.891
   * - ss
     - peak_n
     - n
     - p2
     - 137.50
     - 138.92
     - 0.990
   * - ss
     - peak_p
     - p
     - ugf
     - 84.61
     - 105.52
     - 0.802
   * - ss
     - peak_p
     - p
     - p2
     - 171.01
     - 173.06
     - 0.988
   * - ff
     - rest
     - closed
     - f3db
     - 138.41
     - 166.19
     - 0.833
   * - ff
     - rest
     - both
     - ugf
     - 90.28
     - 92.02
     - 0.981
   * - ff
     - peak_n
     - n
     - ugf
     - 98.26
     - 107.21
     - 0.917
   * - ff
     - peak_n
     - n
     - p2
     - 161.13
     - 160.63
     - 1.003
   * - ff
     - peak_p
     - p
     - ugf
     - 109.00
     - 127.59
     - 0.854
   * - ff
     - peak_p
     - p
     - p2
     - 195.17
     - 199.86
     - 0.977

The first netlist, with C_C across M4, gave 11 misses in the 99 loop pairs,
all crossovers predicted too low at the loaded peak (0.565 at worst, ss,
7.5 uA). The extracted netlist is not compared yet.

Compensation study
------------------

The first netlist (revision 971ec45) had C_C and MC1 across M4, input pairs
of 1 um and no degeneration. It met bw_3db with 118 MHz, but its loops alone
lost their margin at the loaded peak (-46.9 degrees for loop_n and
2.7 degrees for loop_p at ff and 9.4 uA), both loops at rest had 0.4 and
-8.1 degrees at ff, and the closed loop peaked by 46.6 dB there. With C_C across M4 the loop
gain holds gm of the output device in full, which triples at the loaded
peak, and the n1 node of each amplifier carried the drain of a 2 mm input
pair. gm of M3 over the capacitance of n1 at the tt operating point
(0.84 mS and about 1 pF) puts that pole near 130 MHz.

``python3 studies/compensation.py`` edits the netlist of revision 971ec45
into the variants below and runs loop_n, loop_p, ac and dc on each at tt,
ss and ff. The edits are made on the netlist text and use ideal resistors
for R_C, so the variants are studies, not sized cells. Phase margins are
the least over every point, bandwidth the least over ibias (at ss in every
row), and the closed-loop peaking the greatest.

.. list-table::
   :header-rows: 1
   :widths: 14 38 9 9 10 10 10

   * - Variant
     - Change
     - loop_n (deg)
     - loop_p (deg)
     - f3db (MHz)
     - Peak (dB)
     - Swing (V p-p)
   * - sized
     - Sizing of revision 971ec45: pairs at 1 um, C_C across M4
     - -46.9
     - 2.7
     - 118.4
     - 46.6
     - 1.716
   * - short
     - Pairs at 0.5 um and a quarter of the W/L, mirrors at the shortest length, C_C as sized
     - 53.7
     - 57.8
     - 21.8
     - 0.0
     - 1.200
   * - across_output
     - As short, with 2 pF from each amplifier output straight to vout
     - 74.5
     - 54.3
     - 35.7
     - 0.0
     - 1.200
   * - degenerated
     - As short, 0.45 pF to vout, split tails with 1.5 kohm (EN) and 750 ohm (EP)
     - 66.2
     - 60.0
     - 55.5
     - 0.0
     - 0.516
   * - lead
     - As degenerated with 0.35 pF and 1.5 kohm in series with C_C
     - 70.5
     - 62.7
     - 57.5
     - 0.0
     - 0.516
   * - long_pairs
     - As lead with pairs at 1 um, 1 kohm and 500 ohm, gain resistors doubled
     - 16.4
     - 25.2
     - 99.5
     - 7.4
     - 1.364
   * - faster
     - As lead with mirrors at 0.7 um (EN) and 0.5 um (EP), 1 kohm and 500 ohm, gain resistors doubled
     - 60.7
     - 47.6
     - 108.2
     - 0.0
     - 1.392

Three changes carry the margin. Small, short input pairs and mirrors raise
the poles of the n1 and tail nodes. C_C across the output device keeps the
crossover near gm_in / C_C, so the gm of the output device moves the output
pole up at the loaded peak instead of the crossover. The degeneration
narrows the spread of gm_in, and R_C in series with C_C adds a lead zero.
Short pairs lose DC gain, and with mirrors at the shortest length the swing
falls to 0.52 V p-p, so the sized design keeps the EN mirror at 1 um and
sets the gain resistors for 24 dB. Pairs at 1 um lose the margin again
(long_pairs). The variant faster reaches 108 MHz at ss, but loop_p then
keeps only 47.6 degrees. No variant meets bw_3db and both phase-margin rows
together, so the sizer's description chooses the phase margin, a binding
row whose miss makes the driver ring, and bw_3db stays on the pending list
with its best figure of 40.6 MHz (ss, 5.6 uA).

A further sizing was run through sign-off in this step and not kept. With
the EN tail at 0.75 of the EP tail (en_tail_ratio) and the alone band from
35 MHz, it reached 46.8 MHz at ss and 5.6 uA with 63.0 degrees for loop_n.
Its loop_n crossed 1.7 MHz below the band at tt, so the sizing left a target
of its own unmet, and a second pass of the C_C bisection that moved the
crossover onto the band cost loop_n 9 degrees on the schematic (53.7 degrees
at ss, 9.4 uA, loaded peak). The committed description keeps the EN tail at
half the EP tail.

Quiescent-current control
-------------------------

M7 and M14 set the quiescent current. ``python3 studies/iq_control.py``
scales the fingers of both in the built netlist and runs the iq testbench,
at tt and at ff (``--corner``). The table below is from that study at
revision 25a9301. iq is the supply current without ibias, greatest at
9.4 uA at every width.

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 13 13 13 13 13 13

   * - Width (times sized)
     - M7 fingers
     - M14 fingers
     - iq at 5.6 uA, tt (mA)
     - iq at 7.5 uA, tt (mA)
     - iq at 9.4 uA, tt (mA)
     - MN at 9.4 uA, tt (mA)
     - iq at 9.4 uA, ff (mA)
     - MN at 9.4 uA, ff (mA)
   * - 0.5
     - 92
     - 45
     - 1.420
     - 1.877
     - 2.330
     - 0.859
     - 2.451
     - 0.965
   * - 0.7
     - 129
     - 63
     - 1.614
     - 2.127
     - 2.631
     - 1.120
     - 2.770
     - 1.245
   * - 1
     - 184
     - 90
     - 1.900
     - 2.493
     - 3.074
     - 1.504
     - 3.236
     - 1.653
   * - 1.4
     - 258
     - 126
     - 2.276
     - 2.975
     - 3.656
     - 2.011
     - 3.847
     - 2.188
   * - 2
     - 368
     - 180
     - 2.831
     - 3.687
     - 4.515
     - 2.762
     - 4.744
     - 2.975

Between half and twice the sized width iq rises by 1.46 mA per unit of the
width factor at tt and 1.53 mA at ff. It reaches 5 mA at 2.34 times (M7 at
431 and M14 at 211 fingers) at tt and at 2.18 times (400 and 196 fingers) at
ff, found by halving between 1 and 16 times. One finger of M14 is a step of
about 3 % near that width. The fault iq_control_wide draws both at 3 times
their fingers, past the 5 mA of either corner.

Rails
-----

The rails testbench (benches/rails.sp) sweeps vin from ``vmid`` to each rail
in 5 mV steps into the 50 ohm load at each ibias, and prints the supply
current at each rail and the greatest current of the output device that
should be off (MN as vin rises, MP as it falls). ``make rails`` runs it at
tt, ss, ff and the four crossings of the specification's ranges
(studies/rails.py). The figures below are from that study at revision
25a9301, and the CI run at c98ae33 printed the same, the worst ibias of each
corner, against those of the netlist before
the cascodes took their gates from ``vin`` (revision 047c053).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Supply, vin at vss (mA)
     - Supply, vin at vdd (mA)
     - Off device, greatest (mA)
     - Supply, vin at vss, before (mA)
     - Supply, vin at vdd, before (mA)
     - Off device, before (mA)
   * - tt
     - 2.643
     - 29.568
     - 2.014
     - 51.234
     - 69.438
     - 50.247
   * - ss
     - 2.434
     - 25.100
     - 1.813
     - 36.711
     - 46.404
     - 35.746
   * - ff
     - 2.816
     - 33.930
     - 2.174
     - 70.362
     - 103.183
     - 78.761
   * - ss_cold (ss, -40 C, 3.0 V)
     - 2.603
     - 26.633
     - 1.990
     - 57.670
     - 64.032
     - 56.733
   * - ff_hot_low (ff, 85 C, 3.0 V)
     - 0.979
     - 25.235
     - 1.540
     - 35.831
     - 57.708
     - 37.135
   * - ss_bcs (ss, bcs passives, 85 C, 3.0 V)
     - 2.428
     - 24.850
     - 1.806
     - 35.968
     - 45.928
     - 34.997
   * - ff_wcs (ff, wcs passives, -40 C, 3.6 V)
     - 2.817
     - 34.147
     - 2.175
     - 71.483
     - 104.483
     - 80.237

The off device now stays near its quiescent current (2.18 mA at most, ff_wcs,
9.4 uA), where it carried up to 80 mA. It carries somewhat more than at rest,
because it mirrors its reference diode with up to 3.4 V on its drain. With
vin at vdd the supply still draws 25 to 34 mA, because the output follows vin
up to where MP runs out of drive and the load takes (vout - vmid) / 50 ohm.
That is above the 15 mA rating of the output line, and no output current
limit is designed, so the figure stays on the pending list.

Monte Carlo
-----------

``make mc`` runs 300 mismatch samples of the iq and thd testbenches at tt,
ff and ss through ``signoff sim``, then 30 seeds of the iq testbench with
the kit's mismatch models of the same corner outside sign-off, from seed
2001 (studies/mc_iq.py), and writes one report a corner with
studies/mc_report.py. At revision c98ae33 (the netlist of 6d6f598) it took
about 18 minutes on 8 shared cores, its build included, with a CI run beside
it.

.. include:: monte_carlo_tt.rst

.. include:: monte_carlo_ff.rst

.. include:: monte_carlo_ss.rst

Every row holds in 300 samples. At ff, where the current is highest, the
greatest sample is 4.67 mA and sigma 0.468 mA, and the nominal 3.24 mA plus
3 sigma is 4.64 mA. At ss, where THD is worst, the worst sample is
-31.47 dB, 1.47 dB inside the limit (-32.65 dB at 25a9301, before the lead
pair). Before the reference diodes, 300 samples at tt read 4.72 mA and
-30.96 dB at worst with a sigma of 0.540 mA. The budget of the sizer
predicts 0.273 mA at tt and 9.4 uA, 0.81 of the 300 samples there. It is
made at tt only, where the sizer carries mismatch, so the ff and ss reports
set no budget beside their samples. The sigma of the 30 independent seeds
lies at 0.87 (tt), 0.85 (ff) and 0.89 (ss) of that of the 300 samples,
inside the 0.6 to 1.65 that two estimates of one spread allow.

The reports above and the figures of the last paragraph are of the
netlist of 6d6f598, written with ``ng``. ``make mc`` has not been run on the
netlist of one instance a finger: its 900 thd samples would take about 25
CPU-hours at some 100 s a sample. The iq part at tt was run on it, and is
below.

The kit draws the channel length once for each instance, whatever its area,
so the budget gives the length share of every pair in two forms of the
netlist. With one instance per device (the tail as its two halves), each
device carries the draw of one instance. With one instance per finger, the
form that the netlist writer and Magic produce, a device of k fingers
averages k draws, so its length share falls by the square root of k while
its VT share is unchanged. The sizing report and sizing.json carry both
forms. The current window is still taken at 2.5 sigma of the per-device
form, because it is the wider bound, and because the averaging rests on the
model drawing each finger independently, which the lengths of neighbouring
fingers on silicon need not do. Studies/mc_iq.py and studies/mc_report.py
name the form of the netlist that they sample.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quiescent current at tt (per finger)
     - Mean, mA
     - Sigma, mA
     - Greatest, mA
   * - 300 samples of ``signoff sim iq --samples 300``
     - 3.057
     - 0.212
     - 3.693
   * - 30 seeds of studies/mc_iq.py from 2001
     - 3.025
     - 0.222
     - 3.619
   * - Budget, every finger an instance (9.4 uA)
     -
     - 0.200
     -
   * - Budget, every device one instance (9.4 uA), the window
     -
     - 0.270
     -

Both runs are on the netlist committed at 7c9b479 (793 instances). The 300
samples took 32 minutes with four runs at once, 7151 CPU-s in all. The 30
independent seeds read 1.05 of the 300 samples, inside the 0.6 to 1.65 that
two estimates of one spread allow. The per-finger budget is 0.94 of the 300
samples and 0.90 of the 30 seeds, and the per-device budget lies above both.
Note that sign-off also draws the mismatch of the resistors and capacitors,
and studies/mc_iq.py only that of the transistors.

Mismatch shares
~~~~~~~~~~~~~~~

On the present netlist the study (300 seeds from 4001 at tt and 9.4 uA, at
revision 4e9f3ba, with the netlist of 25a9301) gives the table below. The
slope is 0.0720 mA/mV through ``fb_n`` and 0.0809 mA/mV through ``fb_p``,
against 0.0741 mA/mV in the model. The first budget figure is the budget's
total at 9.4 uA, and the others are the shares of the sizing report (tt,
7.5 uA) times 0.0741 mA/mV. The row of the control sources, reference diodes
and output pair is the root sum of squares of three groups of the study.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Draws on
     - Sigma (mA)
     - Budget (mA)
   * - every device, every draw
     - 0.317
     - 0.273
   * - VT alone (delvto)
     - 0.224
     - 
   * - channel length alone (dl)
     - 0.236
     - 
   * - current factor alone (factuo)
     - 0.021
     - 
   * - M1, M2
     - 0.095
     - 0.085
   * - M3, M4
     - 0.210
     - 0.184
   * - M5A, M5B, M6, M6C
     - 0.044
     - 0.044
   * - M8, M9
     - 0.176
     - 0.131
   * - M10, M11
     - 0.101
     - 0.076
   * - M12A, M12B, M13, M13C
     - 0.056
     - 0.038
   * - M7, MD1, M14, MD2, MN, MP
     - 0.028
     - 0.031
   * - MB1 to MB4
     - 0.043
     - not carried

The budget's total is 0.86 of the study, and the groups lie between 0.68
(EP's tail and source) and 1.0 of it. The control sources, the reference
diodes and the output pair together move the current by less than 0.03 mA,
because they reach the input divided by the gain of the amplifier. The bias
network (0.043 mA) is left out of the budget, as before.

The study below was run on the netlist of 84fc8a5, before the reference
diodes. It found the length share that the budget now carries.

The missing share was found with studies/mismatch_shares.py, which runs the
iq testbench at tt with mos_tt_mismatch and reads the current at one ibias.
It switches the kit's draws on for one group of devices at a time (mm_ok=0
on every other instance) and for one kind of draw at a time (the kit's other
sigmas set to zero), 300 seeds from 4001 each, and measures the slope of the
current against an offset source in series with each feedback gate. The
figures below come from its run at 7.5 uA on the netlist of 84fc8a5, which
this change leaves as it was. The slope is 0.0835 mA/mV through ``fb_n``
and 0.0930 mA/mV through ``fb_p``, against 0.0865 mA/mV in the model, and
the budget column is each share of the sizing report times 0.0865 mA/mV.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Draws on
     - Sigma (mA)
     - Budget (mA)
   * - every device, every draw
     - 0.416
     - 0.374
   * - VT alone (delvto)
     - 0.259
     -
   * - channel length alone (dl)
     - 0.313
     -
   * - current factor alone (factuo)
     - 0.021
     -
   * - channel width alone (dw)
     - 0.001
     -
   * - M1, M2
     - 0.108
     - 0.099
   * - M3, M4
     - 0.223
     - 0.211
   * - M5A, M5B, M6
     - 0.046
     - 0.051
   * - M8, M9
     - 0.206
     - 0.153
   * - M10, M11
     - 0.263
     - 0.241
   * - M12A, M12B, M13
     - 0.058
     - 0.044
   * - MB1 to MB4
     - 0.036
     - not carried
   * - MN, MP
     - 0.017
     - not carried

The groups M3B, M10B, M7, M14, MC1 and MC2 each move the current by less
than 0.005 mA, so the balance diodes are not the missing share. The kit's
per-instance draw of the channel length is. It draws 3 nm of sigma for each
instance, whatever the instance's area or finger count, and the netlist
draws each device as one instance of many fingers, so the draw does not
average. On 0.5 um devices it moves VGS by 0.8 to 4.7 mV a pair between
0.03 and 10 uA per square (the length run of the tables), more than the VT
share of these areas, and more again with back bias. The budget now carries
it. The current-factor and width draws add about 0.02 mA and are left out,
as are the bias network and the output pair. The budget's shares lie
between 0.74 and 1.11 of the measured groups, EP's input pair and its tail
the lowest, and its total is 0.90 of the 300 seeds. The same run at 9.4 uA
gives 0.514 mA for every draw, against 0.464 mA from the budget (0.90).
