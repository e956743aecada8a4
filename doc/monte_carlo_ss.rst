.. written by studies/mc_report.py from the values of make mc

Mismatch samples at ss on the schematic netlist:

======== ======== ======== ======== ======== ======== ====
     Row  Samples     Mean    Sigma    Least Greatest Unit
======== ======== ======== ======== ======== ======== ====
   iq_mc      300    2.963    0.251    2.336    3.704   mA
  thd_mc      300  -36.210    1.265  -40.024  -32.652   dB
======== ======== ======== ======== ======== ======== ====

Independent run of studies/mc_iq.py: iq_ma at ss over 30 seeds from 2001: mean 2.9674, sigma 0.2107, least 2.6124, greatest 3.3412

The mismatch budget of argyle-sizer size is made at tt only, so none is set beside these samples.

Made at revision 25a9301.
