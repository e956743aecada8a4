.. written by argyle-sizer size from designs/line_driver.toml

======= ============= ======== ====== ======== ========
 Device         Model     W um   L um  Fingers    ID uA
======= ============= ======== ====== ======== ========
     M1  sg13_hv_pmos    568.0   0.50      284     94.4
     M2  sg13_hv_pmos    568.0   0.50      284     94.4
     M3  sg13_hv_nmos     18.0   0.70        9     94.4
    M3B  sg13_hv_nmos     18.0   0.70        9     94.4
     M4  sg13_hv_nmos     36.0   0.70       18    187.7
     M5  sg13_hv_pmos   1500.0   2.00      750    188.9
     M6  sg13_hv_pmos   1500.0   2.00      750    188.6
    M6C  sg13_hv_pmos    234.0   1.00      117    188.6
     M7  sg13_hv_pmos    322.0   2.00      161     40.8
    MD1  sg13_hv_nmos     10.0   0.45        1     41.7
    MC1  sg13_hv_nmos      2.0   1.00        1      0.0
   MC1P  sg13_hv_pmos     36.0   1.00       18      0.0
     M8  sg13_hv_nmos    360.0   0.50      180    190.0
     M9  sg13_hv_nmos    360.0   0.50      180    190.0
    M10  sg13_hv_pmos     54.0   0.70       27    190.0
   M10B  sg13_hv_pmos     54.0   0.70       27    190.0
    M11  sg13_hv_pmos    108.0   0.70       54    378.5
    M12  sg13_hv_nmos   1000.0   2.00      500    380.1
    M13  sg13_hv_nmos   1000.0   2.00      500    373.7
   M13C  sg13_hv_nmos    128.0   1.00       64    373.7
    M14  sg13_hv_nmos    176.0   2.00       88     72.7
    MD2  sg13_hv_pmos     30.0   0.40        3     67.8
    MC2  sg13_hv_pmos     16.0   1.00        8      0.0
     MN  sg13_hv_nmos    200.0   0.45       20   1198.0
     MP  sg13_hv_pmos    600.0   0.40       60   1197.9
    MB1  sg13_hv_nmos     20.0   2.00       10      7.5
    MB2  sg13_hv_nmos     10.0   2.00        5      3.8
    MB3  sg13_hv_nmos     10.0   2.00        5      3.8
    MB4  sg13_hv_pmos     30.0   2.00       15      3.8
======= ============= ======== ====== ======== ========

===== =========== ============================
 Part       Value                     Drawn as
===== =========== ============================
  CC1    0.707 pF    cap_cmim, 21.65 um square
  RA1   19.7 kohm         rppd, 1.0 x 75.33 um
  RD1     970 ohm          rppd, 1.0 x 3.46 um
  CC2    1.169 pF    cap_cmim, 27.86 um square
  RA2    4.5 kohm         rppd, 1.0 x 17.23 um
  RD2     385 ohm          rppd, 1.0 x 1.21 um
===== =========== ============================

======= ===== ====== ===== ====== ===== ========= ===== ====== ======== ===== =====
 Corner ibias loop_n       loop_p       loop_both                closed    MP    iq
           uA    MHz   deg    MHz   deg       MHz   deg p2 MHz f3db MHz    mA    mA
======= ===== ====== ===== ====== ===== ========= ===== ====== ======== ===== =====
     tt   5.6   29.6  95.9   32.3  95.4      64.7  82.7  180.3     95.2 0.959 1.896
     tt   7.5   37.1  94.3   40.5  92.9      82.2  81.0  204.0    127.7 1.198 2.446
     tt   9.4   43.7  93.6   47.6  91.8      98.7  79.8  223.8    170.2 1.449 3.008
     ss   5.6   20.8 101.0   22.3 103.6      46.4  91.3  169.7     59.4 0.870 1.794
     ss   7.5   26.6  99.3   28.9 100.6      61.1  89.9  190.4     78.6 1.106 2.337
     ss   9.4   31.7  98.5   34.7  99.7      75.5  88.9  207.4    101.5 1.345 2.882
     ff   5.6   43.2  89.8   44.5  88.0      88.7  73.3  185.6    152.5 1.070 2.023
     ff   7.5   53.6  88.2   55.3  85.5     110.9  71.3  213.6    201.6 1.385 2.655
     ff   9.4   62.1  87.5   64.3  84.2     130.0  70.0  236.5    248.8 1.665 3.251
 ss_bcs   5.6   25.3  99.4   26.7 101.6      55.5  86.3  162.9        - 0.876 1.800
 ss_bcs   7.5   32.9  96.8   35.0  97.9      73.7  83.5  183.4        - 1.120 2.351
 ss_bcs   9.4   39.7  95.4   42.3  96.3      91.4  81.3  200.2        - 1.364 2.902
 ff_wcs   5.6   34.9  92.8   36.8  91.0      73.3  79.7  199.5        - 1.071 2.025
 ff_wcs   7.5   42.7  91.9   45.2  89.2      91.1  78.9  229.8        - 1.386 2.657
 ff_wcs   9.4   48.9  91.7   52.1  88.4     106.1  78.6  254.3        - 1.662 3.248
======= ===== ====== ===== ====== ===== ========= ===== ====== ======== ===== =====

======= ===== ===================== ====== ====== ===================== ====== ======
 Corner ibias loop_n at vmid - peak               loop_p at vmid + peak
           uA               ugf MHz pm deg p2 MHz               ugf MHz pm deg p2 MHz
======= ===== ===================== ====== ====== ===================== ====== ======
     tt   5.6                  70.9   71.8  147.1                  90.9   75.0  178.4
     tt   7.5                  82.7   72.9  175.9                 113.2   73.5  200.4
     tt   9.4                  91.2   74.1  199.6                 130.8   72.3  217.0
     ss   5.6                  51.5   77.8  135.8                  76.3   84.4  163.5
     ss   7.5                  60.1   79.1  163.5                 101.4   79.9  181.0
     ss   9.4                  66.1   80.3  186.0                 121.6   75.6  193.7
     ff   5.6                  99.2   63.9  159.1                 111.7   64.8  180.7
     ff   7.5                 114.4   65.0  188.1                 134.0   64.2  207.2
     ff   9.4                 125.2   66.1  211.9                 149.9   64.2  227.8
 ss_bcs   5.6                  61.7   71.7  125.1                  83.6   77.5  157.3
 ss_bcs   7.5                  73.3   72.5  151.1                 110.2   72.7  175.9
 ss_bcs   9.4                  81.4   73.5  172.3                 131.8   68.4  189.4
 ff_wcs   5.6                  80.7   71.8  171.8                  96.7   72.9  198.5
 ff_wcs   7.5                  91.8   73.4  203.9                 114.7   73.2  225.0
 ff_wcs   9.4                  99.7   74.7  230.3                 127.0   73.9  246.0
======= ===== ===================== ====== ====== ===================== ====== ======

======= ===== ====== ====== ====== ===== ===== ====== ===== ===== ===== ====== =====
 Corner ibias   Loop  gm_in    C_C    gm       factor         R_C       R 2.34
           uA            mS     pF  rest  peak   rest  peak  rest  peak   rest  peak
======= ===== ====== ====== ====== ===== ===== ====== ===== ===== ===== ====== =====
     tt   5.6 loop_n  0.805  0.707   9.5  30.9   0.32  0.61  1467   808    843   461
     tt   5.6 loop_p  2.027  1.169   8.5  29.5   0.30  0.60   885  1073    592   309
     tt   7.5 loop_n  0.917  0.707  10.9  31.0   0.35  0.61  1405   806    796   460
     tt   7.5 loop_p  2.310  1.169   9.8  29.6   0.33  0.60   894  1076    558   308
     tt   9.4 loop_n  1.003  0.707  12.2  31.1   0.38  0.61  1350   804    757   459
     tt   9.4 loop_p  2.527  1.169  10.9  29.8   0.35  0.60   902  1077    530   307
     ss   5.6 loop_n  0.697  0.777   7.7  25.9   0.28  0.56  1894   977    844   471
     ss   5.6 loop_p  1.671  1.285   7.2  25.5   0.26  0.56  1289  1718    591   311
     ss   7.5 loop_n  0.800  0.777   8.9  26.0   0.31  0.56  1794   973    795   470
     ss   7.5 loop_p  1.923  1.285   8.4  25.7   0.29  0.56  1307  1724    554   310
     ss   9.4 loop_n  0.879  0.777  10.1  26.1   0.33  0.57  1713   969    757   469
     ss   9.4 loop_p  2.120  1.285   9.4  25.8   0.32  0.56  1323  1730    525   309
     ff   5.6 loop_n  0.953  0.636  11.9  37.4   0.37  0.65  1043   628    843   449
     ff   5.6 loop_p  2.358  1.052  10.3  34.1   0.34  0.63   605   688    595   309
     ff   7.5 loop_n  1.073  0.636  13.9  37.5   0.41  0.65  1002   627    785   448
     ff   7.5 loop_p  2.672  1.052  12.0  34.2   0.37  0.63   610   689    555   308
     ff   9.4 loop_n  1.164  0.636  15.5  37.6   0.44  0.65   970   626    746   447
     ff   9.4 loop_p  2.913  1.052  13.3  34.4   0.40  0.63   614   689    528   308
 ss_bcs   5.6 loop_n  0.744  0.636   7.7  25.8   0.28  0.56  1893   979   1001   567
 ss_bcs   5.6 loop_p  1.766  1.052   7.2  25.4   0.27  0.56  1290  1714    689   371
 ss_bcs   7.5 loop_n  0.862  0.636   9.0  25.9   0.31  0.56  1791   975    944   566
 ss_bcs   7.5 loop_p  2.051  1.052   8.4  25.6   0.30  0.56  1308  1722    648   370
 ss_bcs   9.4 loop_n  0.955  0.636  10.1  26.0   0.34  0.57  1709   970    900   564
 ss_bcs   9.4 loop_p  2.276  1.052   9.5  25.7   0.32  0.56  1325  1727    615   369
 ff_wcs   5.6 loop_n  0.879  0.777  11.9  37.5   0.37  0.65  1042   628    704   372
 ff_wcs   5.6 loop_p  2.194  1.285  10.3  34.2   0.34  0.63   605   688    505   258
 ff_wcs   7.5 loop_n  0.981  0.777  13.9  37.6   0.41  0.65  1001   627    655   372
 ff_wcs   7.5 loop_p  2.463  1.285  12.0  34.3   0.37  0.63   610   689    470   258
 ff_wcs   9.4 loop_n  1.056  0.777  15.5  37.6   0.44  0.65   970   626    622   371
 ff_wcs   9.4 loop_p  2.666  1.285  13.3  34.4   0.40  0.63   614   689    446   257
======= ===== ====== ====== ====== ===== ===== ====== ===== ===== ===== ====== =====

========================== ======== ======== ================================ ===
                    Target    Worst    Limit                               At Met
========================== ======== ======== ================================ ===
                 pm_loop_n   63.923  >= 62.5                 ff 5.6 uA peak_n yes
                 pm_loop_p   64.166  >= 62.5                 ff 7.5 uA peak_p yes
              pm_loop_both   62.639  >= 62.5                 ff 5.6 uA peak_n yes
                bw_3db_mhz   59.436   >= 100                   ss 5.6 uA rest  no
alone_crossover_margin_mhz   17.083     >= 0            tt 7.5 uA rest loop_n yes
 both_crossover_margin_mhz   42.207     >= 0         tt 7.5 uA rest loop_both yes
        both_crossover_mhz  129.979   <= 250                   ff 9.4 uA rest yes
                iq_high_ma    4.223   <= 4.5                        tt 9.4 uA yes
             output_low_ma    0.430   >= 0.4                        tt 5.6 uA yes
                headroom_v    0.893   <= 0.9           ss_cold 9.4 uA rest EN yes
          lead_overdrive_v    0.711   >= 0.4             ss 9.4 uA peak_n MC1 yes
            pinned_outputs    0.000     <= 0             ff_wcs 9.4 uA peak_p yes
========================== ======== ======== ================================ ===

========= ========= ====== ====== ======== ======== =======
Amplifier      Pair  VT mV   L mV To input Input mV   Share
========= ========= ====== ====== ======== ======== =======
       EN     M1:M2  0.418  1.063    1.000    1.142   5.5 %
       EN     M3:M4  2.225  1.167    1.603    4.027  68.3 %
       EN     M5:M6  0.129  0.187    2.505    0.569   1.4 %
       EN   M5A:M5B  0.182  0.216    0.557    0.157   0.1 %
       EN       M6C  0.440  0.545    0.002    0.001   0.0 %
       EN    M7:MB4  0.672  0.217    0.090    0.064   0.0 %
       EN    MD1:MN  3.115  2.817    0.078    0.330   0.5 %
       EP     M8:M9  0.680  1.628    1.000    1.764  13.1 %
       EP   M10:M11  0.992  1.599    0.809    1.522   9.8 %
       EP   M12:M13  0.204  0.132    1.999    0.486   1.0 %
       EP M12A:M12B  0.288  0.153    0.451    0.147   0.1 %
       EP      M13C  0.746  0.516    0.016    0.014   0.0 %
       EP   M14:MB1  1.076  0.156    0.122    0.133   0.1 %
       EP    MD2:MP  1.473  2.782    0.073    0.228   0.2 %
========= ========= ====== ====== ======== ======== =======

The offset shares above are sigma at tt and the nominal ibias. VT and L are the gate-referred offsets of each pair from the fitted A_VT and from the kit's per-instance draw of the channel length, and Input is their root sum of squares referred to the amplifier input. The spread of the quiescent current is widest at tt and 9.4 uA, with a sigma of 0.372 mA (5.138 mV of offset difference at 0.0725 mA per mV). This is the budget's prediction, and the Monte Carlo report holds it against sampled runs.
