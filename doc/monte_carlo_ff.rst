.. written by studies/mc_report.py from the values of make mc

Mismatch samples at ff on the schematic netlist:

======== ======== ======== ======== ======== ======== ====
     Row  Samples     Mean    Sigma    Least Greatest Unit
======== ======== ======== ======== ======== ======== ====
   iq_mc      300    3.307    0.468    2.064    4.673   mA
  thd_mc      300  -42.661    2.413  -48.560  -34.873   dB
======== ======== ======== ======== ======== ======== ====

Independent run of studies/mc_iq.py: iq_ma at ff over 30 seeds from 2001: mean 3.2790, sigma 0.3987, least 2.5316, greatest 4.2002

The mismatch budget of argyle-sizer size is made at tt only, so none is set beside these samples.

Made at revision c98ae33.
