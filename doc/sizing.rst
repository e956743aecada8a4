.. written by argyle-sizer size from designs/line_driver.toml

======= ============= ======== ====== ======== ========
 Device         Model     W um   L um  Fingers    ID uA
======= ============= ======== ====== ======== ========
     M1  sg13_hv_pmos    568.0   0.50      284     94.4
     M2  sg13_hv_pmos    568.0   0.50      284     94.4
     M3  sg13_hv_nmos     42.0   1.00       21     94.4
    M3B  sg13_hv_nmos     42.0   1.00       21     94.4
     M4  sg13_hv_nmos     84.0   1.00       42    188.7
     M5  sg13_hv_pmos   1500.0   2.00      750    188.9
     M6  sg13_hv_pmos   1500.0   2.00      750    188.6
     M7  sg13_hv_pmos    234.0   1.00      117    188.6
    MC1  sg13_hv_nmos      4.0   1.00        2      0.0
     M8  sg13_hv_nmos    360.0   0.50      180    190.1
     M9  sg13_hv_nmos    360.0   0.50      180    190.1
    M10  sg13_hv_pmos     88.0   0.50       44    188.2
   M10B  sg13_hv_pmos     88.0   0.50       44    190.1
    M11  sg13_hv_pmos    176.0   0.50       88    375.6
    M12  sg13_hv_nmos   1000.0   2.00      500    380.1
    M13  sg13_hv_nmos   1000.0   2.00      500    373.7
    M14  sg13_hv_nmos    128.0   1.00       64    373.7
    MC2  sg13_hv_pmos     20.0   1.00       10      0.0
     MN  sg13_hv_nmos    200.0   0.45       20   1204.0
     MP  sg13_hv_pmos    600.0   0.40       60   1204.3
    MB1  sg13_hv_nmos     20.0   2.00       10      7.5
    MB2  sg13_hv_nmos     10.0   2.00        5      3.8
    MB3  sg13_hv_nmos     10.0   2.00        5      3.8
    MB4  sg13_hv_pmos     30.0   2.00       15      3.8
======= ============= ======== ====== ======== ========

===== =========== ============================
 Part       Value                     Drawn as
===== =========== ============================
  CC1    0.968 pF    cap_cmim, 25.35 um square
  RA1   84.3 kohm        rppd, 1.0 x 323.92 um
  RD1     970 ohm          rppd, 1.0 x 3.46 um
  CC2    1.617 pF    cap_cmim, 32.77 um square
  RA2   30.1 kohm        rppd, 1.0 x 115.55 um
  RD2     383 ohm          rppd, 1.0 x 1.21 um
===== =========== ============================

======= ===== ====== ===== ====== ===== ========= ===== ====== ===== =====
 Corner ibias loop_n       loop_p       loop_both                 MP    iq
           uA    MHz   deg    MHz   deg       MHz   deg p2 MHz    mA    mA
======= ===== ====== ===== ====== ===== ========= ===== ====== ===== =====
     tt   5.6   24.4  92.2   26.1  95.2      51.7  84.1  177.6 0.977 1.829
     tt   7.5   30.3  91.4   32.3  93.9      65.1  83.9  204.4 1.204 2.339
     tt   9.4   35.3  91.4   37.5  93.6      77.2  84.2  225.8 1.414 2.831
     ss   5.6   16.2  99.4   17.3 102.3      35.4  93.6  169.8 0.801 1.641
     ss   7.5   20.7  98.9   22.1 100.4      46.5  94.0  190.4 0.993 2.113
     ss   9.4   24.6  99.2   26.3 100.1      57.3  94.7  206.6 1.172 2.571
     ff   5.6   37.5  84.4   37.4  88.9      74.6  73.9  173.6 1.245 2.110
     ff   7.5   45.4  83.6   45.7  87.7      91.3  73.3  204.2 1.543 2.697
     ff   9.4   52.1  83.4   52.6  87.3     106.0  73.2  231.1 1.834 3.275
======= ===== ====== ===== ====== ===== ========= ===== ====== ===== =====

======= ===== ===================== ====== ====== ===================== ====== ======
 Corner ibias loop_n at vmid - peak               loop_p at vmid + peak
           uA               ugf MHz pm deg p2 MHz               ugf MHz pm deg p2 MHz
======= ===== ===================== ====== ====== ===================== ====== ======
     tt   5.6                  62.4   81.3  163.1                  78.6   87.0  224.2
     tt   7.5                  74.9   83.0  187.7                  97.3   86.7  244.5
     tt   9.4                  84.9   84.5  207.5                 112.9   86.1  259.6
     ss   5.6                  65.1   91.6  144.4                  65.9   96.9  198.6
     ss   7.5                  96.9   82.3  161.0                  88.8   94.2  214.5
     ss   9.4                 125.2   72.4  174.1                 110.1   90.1  226.2
     ff   5.6                  80.6   68.2  153.0                  97.9   76.8  235.6
     ff   7.5                  92.0   70.0  182.4                 116.0   76.8  261.7
     ff   9.4                  99.8   71.9  208.6                 129.2   77.0  282.1
======= ===== ===================== ====== ====== ===================== ====== ======

========================== ======== ======== ================================ ===
                    Target    Worst    Limit                               At Met
========================== ======== ======== ================================ ===
                 pm_loop_n   68.206    >= 60                 ff 5.6 uA peak_n yes
                 pm_loop_p   76.772    >= 60                 ff 7.5 uA peak_p yes
              pm_loop_both   66.585    >= 60                 ff 5.6 uA peak_n yes
alone_crossover_margin_mhz    5.283     >= 0            tt 7.5 uA rest loop_n yes
 both_crossover_margin_mhz   15.096     >= 0         tt 7.5 uA rest loop_both yes
        both_crossover_mhz  106.039   <= 122                   ff 9.4 uA rest yes
                iq_high_ma    4.391   <= 4.5                        tt 9.4 uA yes
             output_low_ma    0.391   >= 0.4                        tt 5.6 uA  no
                headroom_v    0.893   <= 0.9           ss_cold 9.4 uA rest EN yes
          lead_overdrive_v    0.708   >= 0.4             ss 9.4 uA peak_n MC1 yes
            pinned_outputs    0.000     <= 0              ss_cold 9.4 uA rest yes
========================== ======== ======== ================================ ===

========= ========= ====== ====== ======== ======== =======
Amplifier      Pair  VT mV   L mV To input Input mV   Share
========= ========= ====== ====== ======== ======== =======
       EN     M1:M2  0.418  1.063    1.000    1.142   7.0 %
       EN     M3:M4  1.219  0.530    1.835    2.439  31.8 %
       EN     M5:M6  0.129  0.187    2.506    0.569   1.7 %
       EN   M5A:M5B  0.182  0.216    0.557    0.157   0.1 %
       EN        M7  0.440  0.545    0.002    0.001   0.0 %
       EP     M8:M9  0.680  1.630    1.000    1.766  16.7 %
       EP   M10:M11  0.919  2.176    1.178    2.783  41.4 %
       EP   M12:M13  0.204  0.132    1.990    0.484   1.2 %
       EP M12A:M12B  0.288  0.153    0.449    0.147   0.1 %
       EP       M14  0.746  0.516    0.015    0.014   0.0 %
========= ========= ====== ====== ======== ======== =======

The offset shares above are sigma at tt and the nominal ibias. VT and L are the gate-referred offsets of each pair from the fitted A_VT and from the kit's per-instance draw of the channel length, and Input is their root sum of squares referred to the amplifier input. The spread of the quiescent current is widest at tt and 9.4 uA, with a sigma of 0.464 mA (4.597 mV of offset difference at 0.1009 mA per mV). This is the budget's prediction, and the Monte Carlo report holds it against sampled runs.
