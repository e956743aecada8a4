.. written by argyle-sizer size from designs/line_driver.toml

======= ============= ======== ====== ======== ========
 Device         Model     W um   L um  Fingers    ID uA
======= ============= ======== ====== ======== ========
     M1  sg13_hv_pmos   2020.0   1.00     1010     94.4
     M2  sg13_hv_pmos   2020.0   1.00     1010     94.4
     M3  sg13_hv_nmos     42.0   1.00       21     94.4
     M4  sg13_hv_nmos     84.0   1.00       42    188.7
     M5  sg13_hv_pmos   1500.0   2.00      750    188.9
     M6  sg13_hv_pmos   1500.0   2.00      750    188.6
     M7  sg13_hv_pmos    234.0   1.00      117    188.6
    MC1  sg13_hv_nmos      6.0   1.00        3      0.0
     M8  sg13_hv_nmos    864.0   1.00      432    189.8
     M9  sg13_hv_nmos    864.0   1.00      432    189.7
    M10  sg13_hv_pmos    208.0   1.00      104    187.9
    M11  sg13_hv_pmos    416.0   1.00      208    375.5
    M12  sg13_hv_nmos   1000.0   2.00      500    379.5
    M13  sg13_hv_nmos   1000.0   2.00      500    373.7
    M14  sg13_hv_nmos    128.0   1.00       64    373.7
    MC2  sg13_hv_pmos     18.0   1.00        9      0.0
     MN  sg13_hv_nmos    200.0   0.45       20   1200.4
     MP  sg13_hv_pmos    600.0   0.40       60   1200.3
    MB1  sg13_hv_nmos     20.0   2.00       10      7.5
    MB2  sg13_hv_nmos     10.0   2.00        5      3.8
    MB3  sg13_hv_nmos     10.0   2.00        5      3.8
    MB4  sg13_hv_pmos     30.0   2.00       15      3.8
======= ============= ======== ====== ======== ========

===== =========== ============================
 Part       Value                     Drawn as
===== =========== ============================
  CC1    0.893 pF    cap_cmim, 24.34 um square
  RA1   84.2 kohm        rppd, 1.0 x 323.52 um
  CC2    1.604 pF    cap_cmim, 32.65 um square
  RA2   38.9 kohm        rppd, 1.0 x 149.28 um
===== =========== ============================

======= ===== ====== ===== ====== ===== ========= ===== ====== ===== =====
 Corner ibias loop_n       loop_p       loop_both                 MP    iq
           uA    MHz   deg    MHz   deg       MHz   deg p2 MHz    mA    mA
======= ===== ====== ===== ====== ===== ========= ===== ====== ===== =====
     tt   5.6   32.8  74.3   31.9  78.4      61.2  56.4   77.5 0.988 1.838
     tt   7.5   46.4  70.5   45.4  76.1      86.2  51.3   97.1 1.200 2.335
     tt   9.4   59.7  68.6   60.3  74.2     112.5  46.1  114.8 1.378 2.795
     ss   5.6   18.3  90.8   17.4  92.8      37.2  81.5   91.7 0.734 1.574
     ss   7.5   27.4  91.5   26.2  93.4      61.6  78.2  112.3 0.900 2.020
     ss   9.4   38.2  93.9   37.4  94.3      98.6  64.1  126.3 1.030 2.429
     ff   5.6   61.4  50.7   50.0  63.0      96.5  27.7   72.4 1.384 2.249
     ff   7.5   82.3  43.8   67.9  58.3     125.5  21.3   85.7 1.681 2.834
     ff   9.4  101.7  39.1   86.1  54.6     152.9  16.8   97.6 1.961 3.400
======= ===== ====== ===== ====== ===== ========= ===== ====== ===== =====

======= ===== ===================== ====== ====== ===================== ====== ======
 Corner ibias loop_n at vmid - peak               loop_p at vmid + peak
           uA               ugf MHz pm deg p2 MHz               ugf MHz pm deg p2 MHz
======= ===== ===================== ====== ====== ===================== ====== ======
     tt   5.6                  88.8   25.7   63.5                  93.8   39.7   84.6
     tt   7.5                 112.8   26.6   81.8                 124.5   34.4  104.0
     tt   9.4                 136.8   26.8  100.1                 154.6   27.3  118.9
     ss   5.6                  67.6   52.3   78.0                  78.5   55.1   92.8
     ss   7.5                 108.4   42.6  104.9                 114.8   39.6  107.2
     ss   9.4                 162.8   18.6  123.4                 145.8   25.6  116.6
     ff   5.6                 130.8   -4.4   63.9                 112.4   24.0   75.6
     ff   7.5                 155.8   -3.4   76.4                 138.9   22.3   90.9
     ff   9.4                 177.2   -2.0   87.4                 163.9   20.3  104.5
======= ===== ===================== ====== ====== ===================== ====== ======

========================== ======== ======== ================================ ===
                    Target    Worst    Limit                               At Met
========================== ======== ======== ================================ ===
                 pm_loop_n   -4.404    >= 60                 ff 5.6 uA peak_n  no
                 pm_loop_p   20.306    >= 60                 ff 9.4 uA peak_p  no
              pm_loop_both   -5.756    >= 60                 ff 9.4 uA peak_n  no
alone_crossover_margin_mhz    5.436     >= 0            tt 7.5 uA rest loop_p yes
 both_crossover_margin_mhz    6.169     >= 0         tt 7.5 uA rest loop_both yes
        both_crossover_mhz  152.910   <= 122                   ff 9.4 uA rest  no
                iq_high_ma    3.707   <= 4.5                        tt 9.4 uA yes
             output_low_ma    0.577   >= 0.4                        tt 5.6 uA yes
                headroom_v    0.892   <= 0.9           ss_cold 9.4 uA rest EN yes
          lead_overdrive_v    0.492   >= 0.4             ss 9.4 uA peak_p MC1 yes
            pinned_outputs    0.000     <= 0              ss_cold 9.4 uA rest yes
========================== ======== ======== ================================ ===
