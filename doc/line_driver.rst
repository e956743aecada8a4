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

Only the output pair is built. The amplifiers, compensation and bias network
are listed as open in the pending list of sign-off.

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
vdd vss``. Its sizes come from designs/line_driver.toml, which the sizer will
rewrite once the circuit model exists.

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
