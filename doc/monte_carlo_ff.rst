.. written by studies/mc_report.py from the values of make mc

Mismatch samples at ff on the schematic netlist:

======== ======== ======== ======== ======== ======== ====
     Row  Samples     Mean    Sigma    Least Greatest Unit
======== ======== ======== ======== ======== ======== ====
   iq_mc      300    3.289    0.461    2.240    4.830   mA
  thd_mc      300  -41.895    2.250  -48.422  -35.644   dB
======== ======== ======== ======== ======== ======== ====

Independent run of studies/mc_iq.py: iq_ma at ff over 30 seeds from 2001: mean 3.3082, sigma 0.3941, least 2.6016, greatest 4.0505

The mismatch budget of argyle-sizer size is made at tt only, so none is set beside these samples.

Made at revision 25a9301.
