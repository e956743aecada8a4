.. written by studies/mc_report.py from the values of make mc

Mismatch samples at tt on the schematic netlist:

======== ======== ======== ======== ======== ======== ====
     Row  Samples     Mean    Sigma    Least Greatest Unit
======== ======== ======== ======== ======== ======== ====
   iq_mc      300    2.951    0.540    1.823    4.717   mA
  thd_mc      300  -35.825    1.855  -40.746  -30.962   dB
======== ======== ======== ======== ======== ======== ====

Independent run of studies/mc_iq.py: iq_ma over 30 seeds from 2001: mean 3.0259, sigma 0.6424, least 2.2503, greatest 4.4988

Mismatch budget of argyle-sizer size: sigma of iq 0.464 mA at 9.4 uA, 0.86 of the sampled 0.540 mA, within 30 %.

Made at revision 889edb3.
