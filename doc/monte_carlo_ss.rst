.. written by studies/mc_report.py from the values of make mc

Mismatch samples at ss on the schematic netlist:

======== ======== ======== ======== ======== ======== ====
     Row  Samples     Mean    Sigma    Least Greatest Unit
======== ======== ======== ======== ======== ======== ====
   iq_mc      300    2.963    0.249    2.193    3.589   mA
  thd_mc      300  -35.732    1.269  -38.759  -31.468   dB
======== ======== ======== ======== ======== ======== ====

Independent run of studies/mc_iq.py: iq_ma at ss over 30 seeds from 2001: mean 2.9635, sigma 0.2223, least 2.5838, greatest 3.3951

The mismatch budget of argyle-sizer size is made at tt only, so none is set beside these samples.

Made at revision c98ae33.
