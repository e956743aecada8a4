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
    MC1  sg13_hv_nmos      2.0   1.00        1      0.0
   MC1P  sg13_hv_pmos     44.0   1.00       22      0.0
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
  CC1    0.864 pF    cap_cmim, 23.95 um square
  RA1   17.2 kohm         rppd, 1.0 x 66.00 um
  RD1     970 ohm          rppd, 1.0 x 3.46 um
  CC2    1.527 pF    cap_cmim, 31.86 um square
  RA2    4.5 kohm         rppd, 1.0 x 16.86 um
  RD2     385 ohm          rppd, 1.0 x 1.21 um
===== =========== ============================

======= ===== ====== ===== ====== ===== ========= ===== ====== ======== ===== =====
 Corner ibias loop_n       loop_p       loop_both                closed    MP    iq
           uA    MHz   deg    MHz   deg       MHz   deg p2 MHz f3db MHz    mA    mA
======= ===== ====== ===== ====== ===== ========= ===== ====== ======== ===== =====
     tt   5.6   24.9  95.3   26.7  92.9      52.5  80.7  149.6     75.5 0.957 1.900
     tt   7.5   31.1  93.5   33.3  90.6      66.2  79.4  171.5     96.1 1.196 2.452
     tt   9.4   36.5  92.8   39.0  89.5      78.6  78.7  189.7    116.8 1.435 3.003
     ss   5.6   17.5 100.3   18.4 101.5      37.7  89.2  143.8     48.8 0.867 1.796
     ss   7.5   22.3  98.4   23.7  98.6      49.0  88.1  162.8     62.3 1.096 2.335
     ss   9.4   26.4  97.4   28.2  97.6      59.6  87.5  178.2     75.6 1.319 2.865
     ff   5.6   36.5  88.9   37.1  85.3      72.5  71.3  150.3    117.0 1.083 2.042
     ff   7.5   45.1  87.3   45.8  82.9      89.9  69.7  175.2    148.2 1.398 2.676
     ff   9.4   52.1  86.7   53.0  81.8     104.8  69.0  196.1    176.7 1.675 3.270
 ss_bcs   5.6   21.4  98.8   22.2  99.2      45.3  84.2  136.5        - 0.880 1.809
 ss_bcs   7.5   27.7  96.0   29.0  95.5      59.4  81.8  155.1        - 1.120 2.358
 ss_bcs   9.4   33.2  94.6   34.8  94.0      72.6  80.2  170.4        - 1.352 2.898
 ff_wcs   5.6   29.3  91.9   30.4  88.7      59.8  77.7  163.4        - 1.079 2.039
 ff_wcs   7.5   35.8  91.0   37.1  87.0      73.7  77.2  190.9        - 1.391 2.669
 ff_wcs   9.4   40.9  90.8   42.6  86.3      85.2  77.2  213.5        - 1.662 3.257
======= ===== ====== ===== ====== ===== ========= ===== ====== ======== ===== =====

======= ===== ===================== ====== ====== ===================== ====== ======
 Corner ibias loop_n at vmid - peak               loop_p at vmid + peak
           uA               ugf MHz pm deg p2 MHz               ugf MHz pm deg p2 MHz
======= ===== ===================== ====== ====== ===================== ====== ======
     tt   5.6                  57.9   70.6  118.7                  68.2   73.1  144.9
     tt   7.5                  67.8   71.8  144.6                  84.4   73.0  165.4
     tt   9.4                  75.1   73.0  166.2                  97.8   72.8  180.5
     ss   5.6                  42.2   76.5  110.2                  55.9   83.8  137.0
     ss   7.5                  49.6   77.6  135.4                  73.4   82.0  152.6
     ss   9.4                  54.7   78.9  156.4                  88.8   79.5  163.9
     ff   5.6                  80.6   62.9  127.4                  85.1   62.8  139.5
     ff   7.5                  93.4   64.2  153.2                 102.2   62.9  163.9
     ff   9.4                 102.9   65.4  174.7                 115.1   63.3  182.6
 ss_bcs   5.6                  50.5   70.7  101.0                  61.9   76.9  129.8
 ss_bcs   7.5                  60.3   71.4  124.0                  81.1   74.6  146.7
 ss_bcs   9.4                  67.3   72.4  143.3                  98.0   71.8  158.7
 ff_wcs   5.6                  65.9   70.5  137.9                  73.6   70.4  157.6
 ff_wcs   7.5                  75.3   72.2  166.9                  87.3   71.3  182.5
 ff_wcs   9.4                  82.2   73.7  191.2                  97.4   72.3  201.4
======= ===== ===================== ====== ====== ===================== ====== ======

======= ===== ====== ====== ====== ===== ===== ====== ===== ===== ===== ====== =====
 Corner ibias   Loop  gm_in    C_C    gm       factor         R_C       R 2.34
           uA            mS     pF  rest  peak   rest  peak  rest  peak   rest  peak
======= ===== ====== ====== ====== ===== ===== ====== ===== ===== ===== ====== =====
     tt   5.6 loop_n  0.806  0.864   9.5  30.9   0.32  0.61  1367   696    709   383
     tt   5.6 loop_p  2.026  1.527   8.5  29.5   0.30  0.60   787   954    481   245
     tt   7.5 loop_n  0.917  0.864  10.9  31.0   0.35  0.61  1299   694    668   382
     tt   7.5 loop_p  2.310  1.527   9.8  29.6   0.33  0.60   794   956    451   244
     tt   9.4 loop_n  1.003  0.864  12.1  31.1   0.38  0.61  1243   692    636   381
     tt   9.4 loop_p  2.527  1.527  10.9  29.7   0.35  0.60   801   957    428   243
     ss   5.6 loop_n  0.697  0.950   7.7  25.8   0.28  0.56  1711   823    714   393
     ss   5.6 loop_p  1.670  1.679   7.2  25.5   0.26  0.56  1146  1527    485   247
     ss   7.5 loop_n  0.800  0.950   8.9  25.9   0.31  0.56  1611   819    672   392
     ss   7.5 loop_p  1.923  1.679   8.3  25.7   0.29  0.56  1161  1533    453   246
     ss   9.4 loop_n  0.879  0.950   9.9  26.1   0.33  0.57  1534   816    641   391
     ss   9.4 loop_p  2.120  1.679   9.3  25.8   0.32  0.56  1175  1537    429   246
     ff   5.6 loop_n  0.954  0.778  12.0  37.4   0.37  0.65  1000   557    702   372
     ff   5.6 loop_p  2.354  1.375  10.4  34.1   0.34  0.63   538   611    477   244
     ff   7.5 loop_n  1.074  0.778  14.0  37.6   0.41  0.65   953   555    654   371
     ff   7.5 loop_p  2.669  1.375  12.0  34.2   0.38  0.63   543   612    444   243
     ff   9.4 loop_n  1.165  0.778  15.6  37.6   0.44  0.65   918   554    621   371
     ff   9.4 loop_p  2.911  1.375  13.4  34.4   0.40  0.63   546   613    421   242
 ss_bcs   5.6 loop_n  0.744  0.778   7.7  25.8   0.28  0.56  1707   825    841   472
 ss_bcs   5.6 loop_p  1.765  1.375   7.3  25.4   0.27  0.56  1147  1523    560   294
 ss_bcs   7.5 loop_n  0.862  0.778   9.0  25.9   0.31  0.56  1604   821    792   470
 ss_bcs   7.5 loop_p  2.050  1.375   8.4  25.6   0.30  0.56  1163  1530    524   293
 ss_bcs   9.4 loop_n  0.955  0.778  10.1  26.0   0.33  0.57  1525   817    756   469
 ss_bcs   9.4 loop_p  2.276  1.375   9.4  25.7   0.32  0.56  1177  1535    497   292
 ff_wcs   5.6 loop_n  0.880  0.950  12.0  37.5   0.37  0.65  1000   556    590   309
 ff_wcs   5.6 loop_p  2.191  1.679  10.3  34.2   0.34  0.63   538   612    408   205
 ff_wcs   7.5 loop_n  0.982  0.950  14.0  37.6   0.41  0.65   953   555    548   309
 ff_wcs   7.5 loop_p  2.461  1.679  12.0  34.3   0.38  0.63   543   612    379   204
 ff_wcs   9.4 loop_n  1.057  0.950  15.5  37.7   0.44  0.65   919   554    521   308
 ff_wcs   9.4 loop_p  2.665  1.679  13.3  34.4   0.40  0.63   546   613    359   204
======= ===== ====== ====== ====== ===== ===== ====== ===== ===== ===== ====== =====

========================== ======== ======== ================================ ===
                    Target    Worst    Limit                               At Met
========================== ======== ======== ================================ ===
                 pm_loop_n   62.897  >= 62.5                 ff 5.6 uA peak_n yes
                 pm_loop_p   62.844  >= 62.5                 ff 5.6 uA peak_p yes
              pm_loop_both   61.634    >= 60                 ff 5.6 uA peak_n yes
                bw_3db_mhz   48.760   >= 100                   ss 5.6 uA rest  no
alone_crossover_margin_mhz   11.097     >= 0            tt 7.5 uA rest loop_n yes
 both_crossover_margin_mhz   26.155     >= 0         tt 7.5 uA rest loop_both yes
        both_crossover_mhz  104.770   <= 250                   ff 9.4 uA rest yes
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
