.. written by argyle-sizer size from designs/line_driver.toml

======= ============= ======== ====== ======== ========
 Device         Model     W um   L um  Fingers    ID uA
======= ============= ======== ====== ======== ========
     M1  sg13_hv_pmos    568.0   0.50      284     94.4
     M2  sg13_hv_pmos    568.0   0.50      284     94.4
     M3  sg13_hv_nmos     32.0   1.00       16     94.4
    M3B  sg13_hv_nmos     32.0   1.00       16     94.4
     M4  sg13_hv_nmos     64.0   1.00       32    188.3
     M5  sg13_hv_pmos   1500.0   2.00      750    188.9
     M6  sg13_hv_pmos   1500.0   2.00      750    188.6
    M6C  sg13_hv_pmos    234.0   1.00      117    188.6
     M7  sg13_hv_pmos    368.0   2.00      184     46.6
    MD1  sg13_hv_nmos     10.0   0.45        1     47.0
    MC1  sg13_hv_nmos      4.0   1.00        2      0.0
     M8  sg13_hv_nmos    360.0   0.50      180    190.1
     M9  sg13_hv_nmos    360.0   0.50      180    190.0
    M10  sg13_hv_pmos     82.0   1.00       41    190.0
   M10B  sg13_hv_pmos     82.0   1.00       41    190.1
    M11  sg13_hv_pmos    164.0   1.00       82    379.1
    M12  sg13_hv_nmos   1000.0   2.00      500    380.1
    M13  sg13_hv_nmos   1000.0   2.00      500    373.7
   M13C  sg13_hv_nmos    128.0   1.00       64    373.7
    M14  sg13_hv_nmos    180.0   2.00       90     74.3
    MD2  sg13_hv_pmos     30.0   0.40        3     68.9
    MC2  sg13_hv_pmos     18.0   1.00        9      0.0
     MN  sg13_hv_nmos    200.0   0.45       20   1195.8
     MP  sg13_hv_pmos    600.0   0.40       60   1195.5
    MB1  sg13_hv_nmos     20.0   2.00       10      7.5
    MB2  sg13_hv_nmos     10.0   2.00        5      3.8
    MB3  sg13_hv_nmos     10.0   2.00        5      3.8
    MB4  sg13_hv_pmos     30.0   2.00       15      3.8
======= ============= ======== ====== ======== ========

===== =========== ============================
 Part       Value                     Drawn as
===== =========== ============================
  CC1    0.989 pF    cap_cmim, 25.63 um square
  RA1   17.2 kohm         rppd, 1.0 x 66.00 um
  RD1     970 ohm          rppd, 1.0 x 3.46 um
  CC2    1.526 pF    cap_cmim, 31.84 um square
  RA2    4.5 kohm         rppd, 1.0 x 16.86 um
  RD2     385 ohm          rppd, 1.0 x 1.21 um
===== =========== ============================

======= ===== ====== ===== ====== ===== ========= ===== ====== ======== ===== =====
 Corner ibias loop_n       loop_p       loop_both                closed    MP    iq
           uA    MHz   deg    MHz   deg       MHz   deg p2 MHz f3db MHz    mA    mA
======= ===== ====== ===== ====== ===== ========= ===== ====== ======== ===== =====
     tt   5.6   24.3  94.7   26.0  93.3      50.9  80.6  150.3     72.9 0.957 1.900
     tt   7.5   30.3  93.4   32.3  91.0      64.0  79.9  175.5     90.8 1.196 2.452
     tt   9.4   35.5  93.2   37.8  90.0      76.1  79.8  196.5    107.9 1.435 3.003
     ss   5.6   17.0 101.9   18.0 101.8      37.0  91.0  150.9     46.1 0.867 1.796
     ss   7.5   21.7 101.0   23.2  99.0      48.6  90.8  171.1     58.0 1.096 2.335
     ss   9.4   25.9 101.3   27.6  98.1      60.2  91.0  187.0     69.7 1.319 2.865
     ff   5.6   35.8  87.2   35.9  85.7      70.1  70.2  141.2    114.2 1.083 2.042
     ff   7.5   44.1  85.7   44.2  83.4      86.4  69.0  167.7    141.4 1.398 2.676
     ff   9.4   50.8  85.2   51.1  82.3     100.2  68.6  190.8    165.0 1.675 3.270
 ss_bcs   5.6   21.1 100.4   21.7  99.6      44.8  86.0  143.7        - 0.880 1.809
 ss_bcs   7.5   27.4  98.7   28.3  96.1      59.4  84.5  164.3        - 1.120 2.358
 ss_bcs   9.4   33.1  98.4   34.0  94.6      74.0  83.6  180.6        - 1.352 2.898
 ff_wcs   5.6   28.3  90.1   29.5  89.0      57.4  76.4  153.2        - 1.079 2.039
 ff_wcs   7.5   34.5  89.3   35.9  87.3      70.3  76.1  183.7        - 1.391 2.669
 ff_wcs   9.4   39.3  89.2   41.2  86.6      80.9  76.4  209.5        - 1.662 3.257
======= ===== ====== ===== ====== ===== ========= ===== ====== ======== ===== =====

======= ===== ===================== ====== ====== ===================== ====== ======
 Corner ibias loop_n at vmid - peak               loop_p at vmid + peak
           uA               ugf MHz pm deg p2 MHz               ugf MHz pm deg p2 MHz
======= ===== ===================== ====== ====== ===================== ====== ======
     tt   5.6                  60.3   81.9  159.5                  68.2   73.1  144.9
     tt   7.5                  73.8   83.8  186.7                  84.4   73.0  165.4
     tt   9.4                  85.0   85.2  207.4                  97.6   72.8  180.4
     ss   5.6                  61.0   93.0  141.8                  55.9   83.8  136.9
     ss   7.5                  91.8   84.9  160.0                  73.4   82.0  152.6
     ss   9.4                 119.9   75.5  174.1                  88.7   79.6  163.8
     ff   5.6                  78.6   68.6  149.3                  85.1   62.8  139.5
     ff   7.5                  91.8   70.3  181.5                 102.2   62.9  163.9
     ff   9.4                 101.8   71.9  207.3                 115.0   63.3  182.4
 ss_bcs   5.6                  70.0   84.0  137.7                  62.0   76.9  129.7
 ss_bcs   7.5                 103.1   75.3  156.9                  81.1   74.6  146.7
 ss_bcs   9.4                 131.8   66.4  171.4                  97.8   71.8  158.7
 ff_wcs   5.6                  63.3   76.4  165.6                  73.7   70.4  157.6
 ff_wcs   7.5                  72.9   78.5  199.9                  87.3   71.3  182.4
 ff_wcs   9.4                  80.0   80.3  227.3                  97.3   72.3  201.1
======= ===== ===================== ====== ====== ===================== ====== ======

========================== ======== ======== ================================ ===
                    Target    Worst    Limit                               At Met
========================== ======== ======== ================================ ===
                 pm_loop_n   66.381    >= 60             ss_bcs 9.4 uA peak_n yes
                 pm_loop_p   62.830    >= 60                 ff 5.6 uA peak_p yes
              pm_loop_both   61.816    >= 60                 ff 7.5 uA peak_p yes
                bw_3db_mhz   46.094   >= 100                   ss 5.6 uA rest  no
alone_crossover_margin_mhz    5.300     >= 0            tt 7.5 uA rest loop_n yes
 both_crossover_margin_mhz   13.989     >= 0         tt 7.5 uA rest loop_both yes
        both_crossover_mhz  100.202   <= 122                   ff 9.4 uA rest yes
                iq_high_ma    3.839   <= 4.5                        tt 9.4 uA yes
             output_low_ma    0.537   >= 0.4                        tt 5.6 uA yes
                headroom_v    0.893   <= 0.9           ss_cold 9.4 uA rest EN yes
          lead_overdrive_v    0.712   >= 0.4             ss 9.4 uA peak_n MC1 yes
            pinned_outputs    0.000     <= 0             ff_wcs 9.4 uA peak_p yes
========================== ======== ======== ================================ ===

========= ========= ====== ====== ======== ======== =======
Amplifier      Pair  VT mV   L mV To input Input mV   Share
========= ========= ====== ====== ======== ======== =======
       EN     M1:M2  0.418  1.063    1.000    1.142  10.5 %
       EN     M3:M4  1.396  0.590    1.640    2.486  49.7 %
       EN     M5:M6  0.129  0.187    2.505    0.569   2.6 %
       EN   M5A:M5B  0.182  0.216    0.557    0.157   0.2 %
       EN       M6C  0.440  0.545    0.002    0.001   0.0 %
       EN    M7:MB4  0.668  0.217    0.094    0.066   0.0 %
       EN    MD1:MN  3.115  2.854    0.077    0.327   0.9 %
       EP     M8:M9  0.680  1.628    1.000    1.764  25.0 %
       EP   M10:M11  0.673  1.053    0.819    1.024   8.4 %
       EP   M12:M13  0.204  0.132    1.999    0.486   1.9 %
       EP M12A:M12B  0.288  0.153    0.451    0.147   0.2 %
       EP      M13C  0.746  0.516    0.016    0.014   0.0 %
       EP   M14:MB1  1.075  0.156    0.122    0.133   0.1 %
       EP    MD2:MP  1.473  2.785    0.072    0.226   0.4 %
========= ========= ====== ====== ======== ======== =======

The offset shares above are sigma at tt and the nominal ibias. VT and L are the gate-referred offsets of each pair from the fitted A_VT and from the kit's per-instance draw of the channel length, and Input is their root sum of squares referred to the amplifier input. The spread of the quiescent current is widest at tt and 9.4 uA, with a sigma of 0.273 mA (3.677 mV of offset difference at 0.0741 mA per mV). This is the budget's prediction, and the Monte Carlo report holds it against sampled runs.
