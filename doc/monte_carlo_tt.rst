.. written by studies/mc_report.py from the values of make mc

Mismatch samples at tt on the schematic netlist:

======== ======== ======== ======== ======== ======== ====
     Row  Samples     Mean    Sigma    Least Greatest Unit
======== ======== ======== ======== ======== ======== ====
   iq_mc      300    3.107    0.335    2.299    4.165   mA
  thd_mc      300  -38.581    1.672  -43.627  -33.890   dB
======== ======== ======== ======== ======== ======== ====

Independent run of studies/mc_iq.py: iq_ma at tt over 30 seeds from 2001: mean 3.1184, sigma 0.2843, least 2.6242, greatest 3.6481

Mismatch budget of argyle-sizer size: sigma of iq 0.273 mA at 9.4 uA, 0.81 of the sampled 0.335 mA, within 30 %.

Made at revision 25a9301.
