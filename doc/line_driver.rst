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
whose figures are predictions until the benches measure them. Their netlist,
layout and benches are listed as open in the pending list of sign-off.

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
     - Input pair, M1 on ``vin`` with its drain on the rail, M2 on ``fb_n``
       into the mirror diode. The PMOS pair of EN sits in an NWell tied to
       its tail. The NMOS pair of EP has its bulk on vss.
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
at revision 0cc9f9e, and sign-off holds doc/sizing.rst equal to a fresh
sizing in every run. Currents are at tt with ibias at 7.5 uA and vin at
``vmid``.

.. include:: sizing.rst

The sizing meets its crossover bands at tt, the input headroom (0.892 V for
EN and 0.884 V for EP), the overdrive of MC1 and MC2 at the three corners
(at least 0.49 V) and the current window, and no amplifier output leaves the
grid of the tables at any point. It misses four targets:

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Target
     - Best reached
     - Cause
   * - Phase margin of loop_n, loop_p and both, at least 60 degrees
     - -4.4, 20.3 and -5.8 degrees
     - At the loaded peak the gm of the conducting output device rises
       about 2.9 times, and at ff the crossover rises further with the gm
       of the input pairs, which run in weak inversion for the headroom.
       MC1 and MC2 follow vdd through V_BIAS1 and V_BIAS2, so R_C runs from
       585 ohm at ff to 2986 ohm at ss. The lead zero of EN then lies in the
       right half plane or above 1 GHz at ff and between 68 MHz and 105 MHz
       at ss, so it cancels the second pole of the amplifier only near tt.
   * - Both loops below 122 MHz at ff
     - 152.9 MHz
     - The same spread of gm and R_C over the corners.

The offset shares at tt and 7.5 uA are below. Sigma of the offset
difference is 1.26 mV, and the quiescent current moves by 0.195 mA/mV, so
the lowest and highest of 30 samples at tt lie at 0.58 mA in MP (5.6 uA) and
3.71 mA of supply (9.4 uA). M7 and M14 a quarter wider raise the output
quiescent current by 0.047 mA at tt.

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
     - 1.5 %
   * - EN
     - M3:M4
     - 1.219
     - 0.920
     - 1.121
     - 79.0 %
   * - EN
     - M5:M6
     - 0.129
     - 1.256
     - 0.161
     - 1.6 %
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
     - 6.0 %
   * - EP
     - M10:M11
     - 0.423
     - 0.806
     - 0.341
     - 7.3 %
   * - EP
     - M12:M13
     - 0.204
     - 1.306
     - 0.266
     - 4.5 %
   * - EP
     - M14
     - 0.611
     - 0.010
     - 0.006
     - 0.0 %

Testbench rules
---------------

These rules bind the testbenches that are not written yet.

* ``loop_n`` and ``loop_p`` report the worst phase margin of vin at ``vmid``
  and at the loaded peak (vmid - 0.5 V for loop_n, vmid + 0.5 V for loop_p),
  where the conducting output device carries about 10 mA.
* The loop, thd, dc and iq testbenches report the worst result of ibias at
  5.6 uA, 7.5 uA and 9.4 uA.
* The predicted second pole is read from the model's complete loop response,
  lead zero included, at the frequency where its phase has fallen 135
  degrees. The measured p2 has the same definition.
