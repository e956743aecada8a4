Line driver
===========

The line driver is a class-AB unity-gain buffer on IHP SG13G2 that drives
50 ohm in parallel with 15 pF from a 3.3 V supply. Its output stage is a
common-source pair, MN (sg13_hv_nmos) and MP (sg13_hv_pmos), with both drains
on ``vout``. Each output device is driven by its own two-stage error
amplifier, EN for MN and EP for MP, as in figures 2.7 and 2.14 of the thesis
"Design and Analysis of a 3.3V, Unity-Gain, CMOS Buffer Amplifier". Lead
compensation places a cap_cmim in series with a triode MOS across the second
stage of each amplifier, and a mirror network fed by one input current and
scaled by N = 50 biases both amplifiers.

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
     - Signal input, centred on ``vmid``
   * - vout
     - output
     - Drives 50 ohm to ``vmid`` in parallel with 15 pF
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
The layout writer refuses a layout in which a ring is open, a dummy is not
shorted to its rail, or a line, strap, via column or contact column is below
its current.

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

The figures are those printed by ``argyle-sizer layout`` and by sign-off in
``make check`` at this revision.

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
     - Input pair, M1 on ``vin`` and M2 on ``fb_n`` into the mirror diode.
       The PMOS pair of EN sits in an NWell tied to its tail. The NMOS pair
       of EP has its bulk on vss.
   * - M3B (M10B)
     - Diode equal to M3 under M1, so that both halves of the pair see the
       same drain voltage.
   * - M3, M4 (M10, M11)
     - Mirror of ratio 1:2. M4 is the second stage and drives MN.
   * - M5, M6 (M12, M13)
     - Tail and second-stage source, equal in fingers, gates on V_BIAS1
       (V_BIAS2).
   * - M7 (M14)
     - Cascode of M6 with its gate on ``vmid``, so that M6 sees about the
       drain voltage of M5. M7 sits in an NWell tied to its source. A wider
       M7 raises the quiescent current.
   * - RA1 (RA2)
     - Gain resistor of rppd from the amplifier output to the gate of M4.
       Both ends sit at the diode voltage when the amplifier is balanced,
       so it carries no current there. It sets the DC gain to 30 dB.
   * - MC1, CC1 (MC2, CC2)
     - Lead compensation from the gate of M4 to the output. MC1 is an NMOS
       with its gate on V_BIAS1, MC2 a PMOS with its gate on V_BIAS2 in an
       NWell tied to its source. CC1 and CC2 are square cap_cmim.
   * - MB1 to MB4
     - MB1 is the NMOS diode that ``ibias`` feeds (V_BIAS2), MB2 its mirror,
       MB3 an NMOS cascode with its gate on ``vmid``, and MB4 the PMOS diode
       of V_BIAS1.

At rest the output of each amplifier sits at the voltage of its mirror
diode, so MN runs as a mirror of M3 and MP as a mirror of M10. The quiescent
current therefore follows ``ibias``, and the offset between the amplifiers
moves it by about gm A dVos / 2.

The sizer works in this order:

1. The tails are sized at the description's gm/ID at tt and rounded so that
   M12 is N times MB1 and M5 is N times MB4 (equations 2.37 and 2.39), with
   MB2 from equation 2.38.
2. The input pairs are widened until VGS plus the VDSsat of the tail is at
   most 0.9 V at ss, -40 C and 3.0 V with ibias at 9.4 uA.
3. The mirror diodes are sized so that each amplifier alone, at zero input
   difference, sets its output device to 1.2 mA at tt. The gain resistors
   are then set for 30 dB at tt.
4. C_C of each amplifier is found by bisection for a loop crossover at a
   target within the description's band at tt. R_C comes from the fingers
   of MC1 and MC2, chosen so that the lead zero falls on the compensated
   second pole (equation 2.31) times a scale, and never below equation
   2.34.
5. Every figure is computed at every corner, ibias and level of vin, and
   the worst of each is kept. Five crossover targets across the band and
   five lead scales are tried, and the sizing with the fewest unmet targets
   and then the largest least phase margin is kept. When the mismatch, not
   the corner spread, breaks the current window, the pair with the largest
   share goes to the next longer length.

The DC operating point is solved from the tables. Each amplifier's output
settles where the cascoded source current meets the mirror and gain-resistor
currents, and the output offset settles where MP, MN and the load agree.
The loop response is a nodal solution of the small-signal network of both
amplifiers, the output pair and the load. Every device is stamped with gm,
gmb and gds, with cgg less cgd between gate and source, cgd and cdb at its
operating point. MC1 and MC2 enter as their triode resistance with half of
their gate capacitance on each side. A unit series source from ``vout`` to
the feedback line injects the loop signal, as in the loop benches, and the
loop gain is -v(vout) / v(fb). The held feedback gate is at AC ground. The
unity-gain frequency, the phase margin and p2, where the phase has fallen
135 degrees, are read from that response. The poles of equations 2.23,
2.24, 2.28 to 2.31 and the zero of 2.33 are printed beside it from the same
operating point. R2 of equation 2.17 there includes the gain resistor, which
a 1:2 mirror shows at three times its conductance at the output.

The model leaves out the gate-bulk overlap (cgg of the tables is 0.8 % low),
the capacitance of the NWells of the EN input pair, M7 and MC2, and the
parasitics of the rppd resistors. The source junction of an NMOS whose source is off the
rail is taken equal to its drain junction.

The tables below were written by ``argyle-sizer size designs/line_driver.toml``
at revision 1fa7eb4, and sign-off holds doc/sizing.rst equal to a fresh
sizing in every run. Currents are at tt with ibias at 7.5 uA and vin at
``vmid``.

.. include:: sizing.rst

The sizing meets its crossover bands at tt, the input headroom (at most
0.893 V, EN at ss, -40 C, 3.0 V and 9.4 uA), the overdrive of MC1 and MC2 at
the three corners (at least 0.49 V) and the current window, and no amplifier
output leaves the grid of the tables at any point. It misses four targets:

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Target
     - Best reached
     - Cause
   * - Phase margin of loop_n, loop_p and both, at least 60 degrees
     - -4.3, 20.5 and -6.3 degrees
     - At the loaded peak the gm of the conducting output device rises
       about 2.9 times, and at ff the crossover rises further with the gm
       of the input pairs, which run in weak inversion for the headroom.
       MC1 and MC2 follow vdd through V_BIAS1 and V_BIAS2, so R_C runs from
       585 ohm at ff to 2986 ohm at ss. The lead zero of EN then lies in the
       right half plane or above 1 GHz at ff and between 68 MHz and 105 MHz
       at ss, so it cancels the second pole of the amplifier only near tt.
   * - Both loops below 122 MHz at ff
     - 153.4 MHz
     - The same spread of gm and R_C over the corners.

The offset shares at tt and 7.5 uA are below. Sigma of the offset
difference is 1.23 mV, and the quiescent current moves by 0.179 mA/mV, so
the lowest and highest of 30 samples at tt lie at 0.60 mA in MP (5.6 uA) and
3.61 mA of supply (9.4 uA). M7 and M14 a quarter wider raise the output
quiescent current by 0.044 mA at tt.

.. list-table::
   :header-rows: 1
   :widths: 12 16 18 18 18 18

   * - Amplifier
     - Pair
     - Sigma VT (mV)
     - Gain to input
     - Sigma at input (mV)
     - Share
   * - EN
     - M1:M2
     - 0.157
     - 1.000
     - 0.157
     - 1.6 %
   * - EN
     - M3:M4
     - 1.219
     - 0.909
     - 1.108
     - 80.7 %
   * - EN
     - M5:M6
     - 0.129
     - 1.242
     - 0.160
     - 1.7 %
   * - EN
     - M7
     - 0.344
     - 0.001
     - 0.000
     - 0.0 %
   * - EP
     - M8:M9
     - 0.310
     - 1.000
     - 0.310
     - 6.3 %
   * - EP
     - M10:M11
     - 0.404
     - 0.749
     - 0.302
     - 6.0 %
   * - EP
     - M12:M13
     - 0.204
     - 1.167
     - 0.238
     - 3.7 %
   * - EP
     - M14
     - 0.611
     - 0.009
     - 0.006
     - 0.0 %

Netlist
-------

``argyle-sizer netlist`` writes the driver from the description and
build/line_driver/sizing.json into build/netlist/line_driver/, one
subcircuit a file, and ``make views`` copies the files to
netlist/line_driver/, where sign-off holds them equal to a fresh build.
Parallel devices are the fingers (``ng``) of one kit device. Dummies that the
layout will draw are not in the schematic.

.. list-table::
   :header-rows: 1
   :widths: 18 34 48

   * - Subcircuit
     - Ports
     - Contents
   * - error_amp_n
     - vdd vss vin fb out cascode vbias
     - M1 to M6 with M3B, RA1, MC1 and CC1. The second-stage source M6 ends
       at ``cascode``.
   * - error_amp_p
     - vdd vss vin fb out cascode vbias
     - M8 to M13 with M10B, RA2, MC2 and CC2
   * - iq_control
     - vmid cascode_n out_n cascode_p out_p vss
     - M7 and M14, from each second-stage source to its amplifier output,
       gates on ``vmid``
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
     - DC sweep of vin from 0 to vdd in 1 mV steps into 50 ohm
     - swing_point_vpp at each ibias and swing_vpp, the least. The swing is
       twice the farthest swept point from ``vmid`` that lies nearer than
       the nearest point with 50 mV or more of error, less half a step for
       the rounding of the swept values.
   * - loop_n, loop_p
     - AC source in series from ``vout`` to the feedback port of the loop
       under test. The other feedback port is held at the DC output by
       1 kH from ``vout`` and grounded for AC by 1 F to ``vmid``. The loop
       gain is -v(vout) / v(fb). vin at ``vmid`` and at the loaded peak
       (vmid - 0.5 V for loop_n, vmid + 0.5 V for loop_p).
     - pm_deg, ugf_mhz and p2_mhz at each of the six points. p2 is where the
       phase has fallen 135 degrees from its value at 1 kHz. A loop whose
       phase at 1 kHz lies more than 45 degrees from zero is positive
       feedback, and the deck prints -180 degrees for it.
   * - loop_both
     - As loop_n, with one source in the line that feeds both ports, at
       ``vmid`` and at both loaded peaks
     - pm_deg and ugf_mhz at each of the nine points
   * - ac
     - AC sweep from 100 kHz to 10 GHz, 100 points a decade, with ``fb_n``
       and ``fb_p`` joined to ``vout`` and the signal on vin at ``vmid``.
       The gain is v(vout) / v(vin).
     - f3db_mhz and peak_db at each ibias. f3db is the first frequency at
       which the gain is 3 dB below its value at 100 kHz, and peak_db is the
       greatest gain above that value, 0 when there is none. A gain that
       does not fall 3 dB within the sweep fails the run.

tests/benches.rs runs every deck on behavioural stand-ins whose figures
follow by hand, and compares each printed figure. The loop stand-in has two
loops of two poles each (1.59 MHz and 159 MHz) with DC gains of 60 and 24 and
an ideal output. loop_n must read the first loop (84.36 MHz, 63.16 degrees,
p2 at 162.3 MHz), loop_p the second (37.16 MHz, 79.31 degrees) and loop_both
their sum (109.98 MHz, 56.19 degrees), within 0.5 % and 0.2 degrees. A copy
of loop_n patched to join ``fb_p`` to ``vout`` reads T_n / (1 + T_p)
(93.4 MHz, 81.0 degrees) and must fail the same comparison. The same stand-in
with its output inverted must read -180 degrees in every loop deck. The dc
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

Measured on the schematic
-------------------------

The figures below come from ``signoff run signoff/line_driver.toml`` on the
netlist of revision 1fa7eb4. Each is the worst over ibias of 5.6, 7.5 and
9.4 uA and, for the loops, over both levels of vin.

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
     - 2.888
     - 2.532
     - 3.349
     - below 5
     - met
   * - swing (V p-p)
     - 2.048
     - 1.716
     - 2.360
     - at least 1.0
     - met
   * - pm_loop_n (degrees)
     - -14.4
     - -45.9
     - -46.9
     - at least 60
     - missed
   * - pm_loop_p (degrees)
     - 9.8
     - 4.6
     - 2.7
     - at least 60
     - missed
   * - pm_loop_both (degrees)
     - -14.7
     - -47.8
     - -50.4
     - at least 60 (stretch)
     - missed
   * - bw_3db (MHz)
     - 148.0
     - 118.4
     - 188.2
     - at least 100
     - met
   * - bw_10p (MHz)
     - 160.7
     - 123.6
     - 206.3
     - at least 100 (stretch)
     - met
   * - peaking (dB)
     - 10.10
     - 12.51
     - 46.56
     - at most 1 (stretch)
     - missed

The closed-loop figures at each ibias with 15 pF are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - 5.6 uA
     - 7.5 uA
     - 9.4 uA
   * - tt
     - 148.0 MHz, 2.26 dB
     - 204.0 MHz, 5.30 dB
     - 250.8 MHz, 10.10 dB
   * - ss
     - 118.4 MHz, 0.00 dB
     - 200.7 MHz, 3.06 dB
     - 243.4 MHz, 12.51 dB
   * - ff
     - 188.2 MHz, 17.00 dB
     - 231.2 MHz, 46.56 dB
     - 269.6 MHz, 20.39 dB

The peaking follows the margin of both loops together at rest, which
loop_both reads as 49.7, 39.0 and 26.1 degrees at tt and 11.1, 0.4 and
-8.1 degrees at ff. At ff and 9.4 uA the closed loop is therefore not
stable, and the ac figures there describe no real response. An AC sweep
cannot tell such a loop from a stable one with peaking, so bw_3db must be
read together with the loop margins.

iq_mc is met: the greatest of 30 samples at tt is 3.41 mA and sigma is
0.30 mA, against 0.27 mA that the model's budget predicts at 9.4 uA. The
overdrive of MC1 is at least 0.53 V and that of MC2 at least 0.71 V (ss,
9.4 uA), so both lead devices conduct at every corner.

The crossovers measured at vin = ``vmid`` and 7.5 uA are set beside the
model's below.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - loop_n model
     - loop_n measured
     - loop_p model
     - loop_p measured
     - both model
     - both measured
   * - tt
     - 46.4 MHz
     - 58.8 MHz
     - 46.0 MHz
     - 48.4 MHz
     - 86.6 MHz
     - 105.2 MHz
   * - ss
     - 27.6 MHz
     - 35.2 MHz
     - 26.2 MHz
     - 31.0 MHz
     - 61.7 MHz
     - 88.2 MHz
   * - ff
     - 81.8 MHz
     - 101.8 MHz
     - 68.8 MHz
     - 78.3 MHz
     - 125.8 MHz
     - 154.4 MHz

At the loaded peak the model is further off: loop_n crosses at 157.3 MHz
with -7.2 degrees at tt and 7.5 uA against 111.4 MHz and 26.3 degrees
predicted. The comparison at every point belongs to the agreement check,
which is still open.

Both phase-margin rows miss at the loaded peak, where the conducting output
device carries 10 mA and its gm is about three times that at rest. The loop
crossover of a loop alone rises with it, from 58.8 MHz to 157.3 MHz for
loop_n at tt and 7.5 uA, and passes the load pole at 212 MHz at ff. The
crossover also follows ibias through the weak-inversion input pairs (75.8 to
125.3 MHz at ff, at rest). A second sizing was made by ``argyle-sizer size`` at
the same revision on a copy of the description with alone_crossover_mhz set
to 15 to 30 MHz and both_crossover_mhz to 30 to 122 MHz, and run through the
same sign-off. It raised the worst margins to
-0.9 degrees for loop_n (ss, 9.4 uA, loaded peak) and 45.7 degrees for
loop_p (ff, 5.6 uA, loaded peak), but both loops together then crossed at only
27 to 55 MHz at tt, at rest, which leaves a closed-loop bandwidth far below
the 100 MHz of bw_3db. The committed sizing keeps the planned band.

The two rows pull against each other. The load pole alone leaves 60 degrees
only for a crossover below about 120 MHz (90 - atan(120/212) = 60.5 degrees),
and the loaded peak raises a crossover about three times (20.4 MHz to
62.1 MHz for loop_n at tt and 7.5 uA in the second sizing). Each loop alone
must therefore cross below about 40 MHz at rest at ff and 9.4 uA. The
crossover at rest spreads about 6 to 1 over the corners and ibias (loop_n
from 21.4 MHz at ss and 5.6 uA to 125.3 MHz at ff and 9.4 uA), so it would
lie near 7 MHz at ss and 5.6 uA, and both loops together near 15 MHz, far
from a closed-loop bandwidth of 100 MHz. The second sizing shows it, with
loop_n at 7.2 MHz and both loops together at 15.3 MHz at ss and 5.6 uA.
