.. written by argyle-sizer size from designs/line_driver.toml

======= ============= ======== ====== ======== ========
 Device         Model     W um   L um  Fingers    ID uA
======= ============= ======== ====== ======== ========
     M1  sg13_hv_pmos   2020.0   1.00     1010     94.4
     M2  sg13_hv_pmos   2020.0   1.00     1010     94.4
     M3  sg13_hv_nmos     42.0   1.00       21     94.4
    M3B  sg13_hv_nmos     42.0   1.00       21     94.4
     M4  sg13_hv_nmos     84.0   1.00       42    188.7
     M5  sg13_hv_pmos   1500.0   2.00      750    188.9
     M6  sg13_hv_pmos   1500.0   2.00      750    188.6
     M7  sg13_hv_pmos    234.0   1.00      117    188.6
    MC1  sg13_hv_nmos      6.0   1.00        3      0.0
     M8  sg13_hv_nmos    864.0   1.00      432    189.7
     M9  sg13_hv_nmos    864.0   1.00      432    189.7
    M10  sg13_hv_pmos    228.0   1.00      114    187.9
   M10B  sg13_hv_pmos    228.0   1.00      114    189.7
    M11  sg13_hv_pmos    456.0   1.00      228    375.5
    M12  sg13_hv_nmos   1000.0   2.00      500    379.4
    M13  sg13_hv_nmos   1000.0   2.00      500    373.7
    M14  sg13_hv_nmos    128.0   1.00       64    373.7
    MC2  sg13_hv_pmos     18.0   1.00        9      0.0
     MN  sg13_hv_nmos    200.0   0.45       20   1199.8
     MP  sg13_hv_pmos    600.0   0.40       60   1199.6
    MB1  sg13_hv_nmos     20.0   2.00       10      7.5
    MB2  sg13_hv_nmos     10.0   2.00        5      3.8
    MB3  sg13_hv_nmos     10.0   2.00        5      3.8
    MB4  sg13_hv_pmos     30.0   2.00       15      3.8
======= ============= ======== ====== ======== ========

===== =========== ============================
 Part       Value                     Drawn as
===== =========== ============================
  CC1    0.876 pF    cap_cmim, 24.11 um square
  RA1   82.6 kohm        rppd, 1.0 x 317.54 um
  CC2    1.664 pF    cap_cmim, 33.25 um square
  RA2   33.0 kohm        rppd, 1.0 x 126.75 um
===== =========== ============================

======= ===== ====== ===== ====== ===== ========= ===== ====== ===== =====
 Corner ibias loop_n       loop_p       loop_both                 MP    iq
           uA    MHz   deg    MHz   deg       MHz   deg p2 MHz    mA    mA
======= ===== ====== ===== ====== ===== ========= ===== ====== ===== =====
     tt   5.6   32.9  73.2   32.1  79.5      61.3  56.7   78.4 0.984 1.834
     tt   7.5   46.4  69.4   46.0  77.2      86.6  51.6   98.1 1.200 2.334
     tt   9.4   59.6  67.4   61.3  75.2     113.3  46.2  115.7 1.383 2.800
     ss   5.6   18.5  89.6   17.3  94.1      37.1  81.5   92.0 0.735 1.575
     ss   7.5   27.6  90.0   26.2  94.6      61.7  78.1  112.2 0.907 2.027
     ss   9.4   38.4  92.1   37.8  95.3      99.0  63.7  126.1 1.045 2.444
     ff   5.6   61.1  50.2   50.6  63.9      96.7  28.3   73.1 1.372 2.236
     ff   7.5   81.8  43.4   68.8  59.3     125.8  22.0   86.4 1.669 2.821
     ff   9.4  101.1  38.7   87.3  55.6     153.4  17.4   98.4 1.949 3.388
======= ===== ====== ===== ====== ===== ========= ===== ====== ===== =====

======= ===== ===================== ====== ====== ===================== ====== ======
 Corner ibias loop_n at vmid - peak               loop_p at vmid + peak
           uA               ugf MHz pm deg p2 MHz               ugf MHz pm deg p2 MHz
======= ===== ===================== ====== ====== ===================== ====== ======
     tt   5.6                  87.8   25.3   61.8                  96.8   39.8   87.5
     tt   7.5                 111.4   26.3   79.7                 128.5   34.0  107.2
     tt   9.4                 134.9   26.7   97.5                 159.0   26.6  122.0
     ss   5.6                  66.2   51.6   75.8                  80.1   55.1   94.2
     ss   7.5                 104.6   43.8  102.8                 116.6   39.3  108.5
     ss   9.4                 157.8   21.0  121.6                 147.4   25.4  117.9
     ff   5.6                 130.1   -4.3   62.6                 115.4   24.4   78.1
     ff   7.5                 155.0   -3.4   74.8                 142.9   22.7   94.2
     ff   9.4                 176.4   -2.1   85.6                 168.8   20.5  108.4
======= ===== ===================== ====== ====== ===================== ====== ======

========================== ======== ======== ================================ ===
                    Target    Worst    Limit                               At Met
========================== ======== ======== ================================ ===
                 pm_loop_n   -4.262    >= 60                 ff 5.6 uA peak_n  no
                 pm_loop_p   20.473    >= 60                 ff 9.4 uA peak_p  no
              pm_loop_both   -6.314    >= 60                 ff 9.4 uA peak_n  no
alone_crossover_margin_mhz    5.998     >= 0            tt 7.5 uA rest loop_p yes
 both_crossover_margin_mhz    6.572     >= 0         tt 7.5 uA rest loop_both yes
        both_crossover_mhz  153.421   <= 122                   ff 9.4 uA rest  no
                iq_high_ma    3.611   <= 4.5                        tt 9.4 uA yes
             output_low_ma    0.604   >= 0.4                        tt 5.6 uA yes
                headroom_v    0.893   <= 0.9           ss_cold 9.4 uA rest EN yes
          lead_overdrive_v    0.490   >= 0.4             ss 9.4 uA peak_p MC1 yes
            pinned_outputs    0.000     <= 0              ss_cold 9.4 uA rest yes
========================== ======== ======== ================================ ===
