.. written by studies/mc_report.py from the values of make mc

Mismatch samples at tt on the schematic netlist:

======== ======== ======== ======== ======== ======== ====
     Row  Samples     Mean    Sigma    Least Greatest Unit
======== ======== ======== ======== ======== ======== ====
   iq_mc      300    3.115    0.337    2.140    4.039   mA
  thd_mc      300  -38.919    1.754  -43.113  -33.145   dB
======== ======== ======== ======== ======== ======== ====

Independent run of studies/mc_iq.py: iq_ma at tt over 30 seeds from 2001: mean 3.1038, sigma 0.2924, least 2.5665, greatest 3.7360

Mismatch budget of argyle-sizer size: sigma of iq 0.273 mA at 9.4 uA, 0.81 of the sampled 0.337 mA, within 30 %.

Made at revision c98ae33.
