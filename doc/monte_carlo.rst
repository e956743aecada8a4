.. written by studies/mc_report.py from the values of make mc

======== ======== ======== ======== ======== ======== ====
     Row  Samples     Mean    Sigma    Least Greatest Unit
======== ======== ======== ======== ======== ======== ====
   iq_mc      300    2.951    0.540    1.823    4.717   mA
  thd_mc      300  -35.825    1.855  -40.746  -30.962   dB
======== ======== ======== ======== ======== ======== ====

Independent run of studies/mc_iq.py: iq_ma over 30 seeds from 2001: mean 3.0259, sigma 0.6424, least 2.2503, greatest 4.4988

Made at revision 22483b2.
