.. written by argyle-sizer size from designs/line_driver.toml

======= ============= ======== ====== ======== ========
 Device         Model     W um   L um  Fingers    ID uA
======= ============= ======== ====== ======== ========
     M1  sg13_hv_pmos    600.0   0.50       12     90.5
     M2  sg13_hv_pmos    600.0   0.50       12     90.5
     M3  sg13_hv_nmos     18.0   0.70        9     90.5
    M3B  sg13_hv_nmos     18.0   0.70        9     90.5
     M4  sg13_hv_nmos     36.0   0.70       18    180.0
     M5  sg13_hv_pmos   1500.0   2.00       30    181.0
     M6  sg13_hv_pmos   1500.0   2.00       30    180.8
    M6C  sg13_hv_pmos    250.0   1.00        5    180.8
     M7  sg13_hv_pmos    340.0   2.00       34     41.4
    MD1  sg13_hv_nmos     10.0   0.45        1     42.1
    MC1  sg13_hv_nmos      2.0   1.00        1      0.0
   MC1P  sg13_hv_pmos     44.0   1.00       22      0.0
     M8  sg13_hv_nmos    384.0   0.50      192    182.7
     M9  sg13_hv_nmos    384.0   0.50      192    182.6
    M10  sg13_hv_pmos     60.0   0.70        6    182.6
   M10B  sg13_hv_pmos     60.0   0.70        6    182.7
    M11  sg13_hv_pmos    120.0   0.70       12    363.8
    M12  sg13_hv_nmos   1000.0   2.00       20    365.3
    M13  sg13_hv_nmos   1000.0   2.00       20    360.0
   M13C  sg13_hv_nmos    150.0   1.00        6    360.0
    M14  sg13_hv_nmos    170.0   2.00       17     68.6
    MD2  sg13_hv_pmos     30.0   0.40        3     64.8
    MC2  sg13_hv_pmos     18.0   1.00        9      0.0
     MN  sg13_hv_nmos    200.0   0.45       20   1187.1
     MP  sg13_hv_pmos    600.0   0.40       60   1186.2
    MB1  sg13_hv_nmos     20.0   2.00       10      7.5
    MB2  sg13_hv_nmos     10.0   2.00        5      3.8
    MB3  sg13_hv_nmos     10.0   2.00        5      3.8
    MB4  sg13_hv_pmos     30.0   2.00       15      3.8
======= ============= ======== ====== ======== ========

===== =========== ============================
 Part       Value                     Drawn as
===== =========== ============================
  CC1    0.840 pF    cap_cmim, 23.61 um square
  RA1   20.5 kohm         rppd, 1.0 x 78.48 um
  RD1    1.0 kohm          rppd, 1.0 x 3.60 um
  CC2    1.539 pF    cap_cmim, 31.98 um square
  RA2    4.5 kohm         rppd, 1.0 x 17.18 um
  RD2     391 ohm          rppd, 1.0 x 1.24 um
===== =========== ============================

======= ===== ============ ===== ============ ===== ========= ===== ====== ======== ===== =====
 Corner ibias loop_n alone       loop_p alone       loop_both                closed    MP    iq
           uA          MHz   deg          MHz   deg       MHz   deg p2 MHz f3db MHz    mA    mA
======= ===== ============ ===== ============ ===== ========= ===== ====== ======== ===== =====
     tt   5.6         24.3  97.1         25.9  97.0      52.9  85.2  168.3     68.9 0.944 1.843
     tt   7.5         30.4  95.5         32.6  94.8      67.5  84.1  192.2     87.3 1.186 2.387
     tt   9.4         35.8  95.0         38.5  93.9      81.3  83.5  212.4    105.7 1.440 2.942
     ss   5.6         17.3 101.4         18.0 104.6      38.1  92.9  157.9     45.2 0.870 1.772
     ss   7.5         22.1  99.7         23.4 102.0      50.2  92.2  178.8     57.4 1.113 2.318
     ss   9.4         26.4  99.0         28.2 101.3      62.1  91.8  196.0     69.2 1.360 2.868
     ff   5.6         34.7  91.9         35.3  90.3      71.8  76.7  173.5    107.8 1.022 1.916
     ff   7.5         43.1  90.5         44.0  88.1      90.3  75.2  201.4    138.4 1.325 2.517
     ff   9.4         50.1  90.0         51.4  86.9     106.4  74.4  224.8    168.1 1.599 3.088
 ss_bcs   5.6         21.2  99.9         21.8 102.9      46.1  88.1  150.8        - 0.874 1.776
 ss_bcs   7.5         27.5  97.5         28.7  99.5      61.4  86.0  171.3        - 1.123 2.329
 ss_bcs   9.4         33.1  96.2         34.8  98.2      76.5  84.4  188.2        - 1.375 2.883
 ff_wcs   5.6         27.9  94.6         28.9  93.0      58.7  82.8  187.5        - 1.025 1.918
 ff_wcs   7.5         34.2  93.8         35.6  91.3      73.0  82.4  217.7        - 1.327 2.519
 ff_wcs   9.4         39.3  93.7         41.1  90.6      85.3  82.5  242.6        - 1.598 3.087
======= ===== ============ ===== ============ ===== ========= ===== ====== ======== ===== =====

======= ===== =========================== ====== ====== =========================== ====== ======
 Corner ibias loop_n, vout at vmid - peak               loop_p, vout at vmid + peak
           uA                     ugf MHz pm deg p2 MHz                     ugf MHz pm deg p2 MHz
======= ===== =========================== ====== ====== =========================== ====== ======
     tt   5.6                        60.6   70.8  122.2                        72.4   79.2  166.6
     tt   7.5                        71.2   72.4  149.3                        92.0   78.9  190.5
     tt   9.4                        78.7   74.8  173.2                       107.6   79.3  209.9
     ss   5.6                        44.0   76.5  110.9                        62.0   88.9  152.3
     ss   7.5                        51.5   78.8  137.5                        84.6   85.7  171.0
     ss   9.4                        56.0   82.4  161.6                       103.4   83.0  186.4
     ff   5.6                        84.5   63.4  134.0                        89.1   68.6  166.0
     ff   7.5                        98.3   64.8  161.1                       109.0   68.7  195.2
     ff   9.4                       108.5   66.5  184.5                       123.6   70.0  219.1
 ss_bcs   5.6                        53.0   69.9  101.7                        68.8   81.6  145.3
 ss_bcs   7.5                        63.2   71.7  126.0                        93.5   77.7  165.1
 ss_bcs   9.4                        69.9   75.0  148.5                       114.5   74.2  180.6
 ff_wcs   5.6                        68.3   71.6  145.2                        76.2   76.6  185.6
 ff_wcs   7.5                        78.4   73.5  175.7                        91.7   77.7  214.7
 ff_wcs   9.4                        85.6   75.5  201.8                       102.4   80.2  239.7
======= ===== =========================== ====== ====== =========================== ====== ======

======= ===== ====== ====== ====== ===== ===== ====== ===== ===== ===== ====== =====
 Corner ibias   Loop  gm_in    C_C    gm       factor         R_C       R 2.34
           uA            mS     pF  rest  peak   rest  peak  rest  peak   rest  peak
======= ===== ====== ====== ====== ===== ===== ====== ===== ===== ===== ====== =====
     tt   5.6 loop_n  0.777  0.840   9.4  31.7   0.32  0.61  1371   679    730   388
     tt   5.6 loop_p  1.986  1.539   8.5  30.4   0.30  0.60   786   966    481   239
     tt   7.5 loop_n  0.884  0.840  10.8  31.7   0.35  0.61  1302   679    688   388
     tt   7.5 loop_p  2.273  1.539   9.7  30.4   0.33  0.60   794   966    450   239
     tt   9.4 loop_n  0.967  0.840  12.2  31.7   0.38  0.61  1242   679    653   388
     tt   9.4 loop_p  2.492  1.539  10.9  30.4   0.35  0.60   802   967    426   238
     ss   5.6 loop_n  0.679  0.923   7.7  26.5   0.28  0.57  1709   798    732   398
     ss   5.6 loop_p  1.651  1.693   7.2  26.3   0.26  0.57  1146  1566    483   241
     ss   7.5 loop_n  0.778  0.923   9.0  26.5   0.31  0.57  1605   798    687   398
     ss   7.5 loop_p  1.905  1.693   8.4  26.3   0.30  0.57  1162  1566    449   241
     ss   9.4 loop_n  0.855  0.923  10.1  26.6   0.34  0.57  1521   796    653   397
     ss   9.4 loop_p  2.105  1.693   9.5  26.4   0.32  0.57  1177  1567    424   241
     ff   5.6 loop_n  0.906  0.756  11.5  38.2   0.37  0.66  1010   546    733   378
     ff   5.6 loop_p  2.285  1.386  10.0  35.1   0.33  0.64   537   616    483   238
     ff   7.5 loop_n  1.022  0.756  13.5  38.2   0.40  0.66   963   546    682   378
     ff   7.5 loop_p  2.598  1.386  11.7  35.1   0.37  0.64   542   616    448   238
     ff   9.4 loop_n  1.111  0.756  15.1  38.2   0.43  0.66   927   546    647   378
     ff   9.4 loop_p  2.839  1.386  13.0  35.1   0.39  0.64   545   616    425   238
 ss_bcs   5.6 loop_n  0.726  0.756   7.7  26.5   0.28  0.57  1709   798    865   478
 ss_bcs   5.6 loop_p  1.746  1.386   7.2  26.3   0.27  0.57  1146  1566    559   286
 ss_bcs   7.5 loop_n  0.839  0.756   9.0  26.5   0.31  0.57  1602   798    813   477
 ss_bcs   7.5 loop_p  2.033  1.386   8.4  26.3   0.30  0.57  1163  1566    521   286
 ss_bcs   9.4 loop_n  0.929  0.756  10.2  26.6   0.34  0.57  1518   797    774   477
 ss_bcs   9.4 loop_p  2.262  1.386   9.5  26.4   0.32  0.57  1178  1567    493   286
 ff_wcs   5.6 loop_n  0.837  0.923  11.6  38.2   0.37  0.66  1009   546    615   314
 ff_wcs   5.6 loop_p  2.127  1.693  10.0  35.1   0.33  0.64   537   616    413   200
 ff_wcs   7.5 loop_n  0.935  0.923  13.6  38.2   0.40  0.66   962   546    571   314
 ff_wcs   7.5 loop_p  2.396  1.693  11.7  35.1   0.37  0.64   542   616    383   200
 ff_wcs   9.4 loop_n  1.009  0.923  15.2  38.2   0.43  0.66   926   546    541   314
 ff_wcs   9.4 loop_p  2.600  1.693  13.0  35.1   0.39  0.64   545   616    362   200
======= ===== ====== ====== ====== ===== ===== ====== ===== ===== ===== ====== =====

========================== ======== ======== ================================ ===
                    Target    Worst    Limit                               At Met
========================== ======== ======== ================================ ===
                 pm_loop_n   63.439    >= 63                 ff 5.6 uA peak_n yes
                 pm_loop_p   68.638  >= 66.5                 ff 5.6 uA peak_p yes
              pm_loop_both   74.439    >= 60                   ff 9.4 uA rest yes
                bw_3db_mhz   45.196   >= 100                   ss 5.6 uA rest  no
alone_crossover_margin_mhz   10.450     >= 0            tt 7.5 uA rest loop_n yes
 both_crossover_margin_mhz   27.484     >= 0         tt 7.5 uA rest loop_both yes
        both_crossover_mhz  106.406   <= 250                   ff 9.4 uA rest yes
                iq_high_ma    4.148   <= 4.5                        tt 9.4 uA yes
             output_low_ma    0.419   >= 0.4                        tt 5.6 uA yes
                headroom_v    0.889   <= 0.9           ss_cold 9.4 uA rest EN yes
          lead_overdrive_v    0.716   >= 0.4         ss_bcs 5.6 uA peak_n MC1 yes
            pinned_outputs    0.000     <= 0             ff_wcs 9.4 uA peak_p yes
========================== ======== ======== ================================ ===

========= ========= ====== ====== ======== ====== ======= ========= =========
Amplifier      Pair     VT      L To input  Input   Share         L     Input
                        mV     mV              mV         finger mV finger mV
========= ========= ====== ====== ======== ====== ======= ========= =========
       EN     M1:M2  0.406  1.068    1.000  1.143   5.5 %     0.308     0.510
       EN     M3:M4  2.225  1.140    1.624  4.059  69.1 %     0.329     3.652
       EN     M5:M6  0.129  0.184    2.488  0.559   1.3 %     0.039     0.334
       EN   M5A:M5B  0.182  0.213    0.554  0.155   0.1 %     0.055     0.105
       EN       M6C  0.426  0.528    0.001  0.001   0.0 %     0.236     0.001
       EN    M7:MB4  0.670  0.213    0.091  0.064   0.0 %     0.047     0.061
       EN    MD1:MN  3.115  2.817    0.079  0.330   0.5 %     1.965     0.290
       EP     M8:M9  0.658  1.639    1.000  1.766  13.1 %     0.118     0.669
       EP   M10:M11  0.941  1.521    0.826  1.477   9.2 %     0.538     0.895
       EP   M12:M13  0.204  0.130    1.977  0.478   1.0 %     0.034     0.409
       EP M12A:M12B  0.288  0.151    0.445  0.145   0.1 %     0.048     0.130
       EP      M13C  0.703  0.478    0.013  0.011   0.0 %     0.195     0.009
       EP   M14:MB1  1.078  0.154    0.119  0.130   0.1 %     0.043     0.128
       EP    MD2:MP  1.473  2.771    0.073  0.229   0.2 %     1.166     0.137
========= ========= ====== ====== ======== ====== ======= ========= =========

The offset shares above are sigma at tt and the nominal ibias. VT and L are the gate-referred offsets of each pair from the fitted A_VT and from the kit's per-instance draw of the channel length, and Input is their root sum of squares referred to the amplifier input. Because the kit draws the length once for each instance, L is given for two forms of the netlist. L, Input and Share count every device as one instance (the tail as its two halves), and the finger columns count every finger as an instance, which divides the draw of a device by the square root of its fingers. With every device one instance, the spread of the quiescent current is widest at tt and 9.4 uA, with a sigma of 0.371 mA (5.136 mV of offset difference at 0.0723 mA per mV). The current window is set from this form, which is the wider bound.
With every finger an instance, it is widest at tt and 9.4 uA, with a sigma of 0.292 mA (4.048 mV at 0.0723 mA per mV). The Monte Carlo report holds the figure of the sampled netlist's form against its runs.

Wiring limits
~~~~~~~~~~~~~

The wiring of each net below to ground must stay within its limit, so that the wiring of all nets together lowers the least phase margin of loop_n and that of loop_p by at most 1 degree. Each change is that of a least margin over every point at which the sizer judges the margins (each corner and ibias, at the loaded peak of each loop) for 10 fF added to one net alone, first of both loops together, then of each loop. The least margin of the bare schematic is 63.44 degrees at ff 5.6 uA peak_n loop_n. The least of both loops can sit on one loop while a net loads the other, so the limits follow the lower of the two loop columns. Each net whose capacitance lowers the least margin of either loop takes an equal share of the budget, and its limit is that share over its cost per fF. No limit is set above 1000 fF, and a net held there leaves the rest of its share to the others. A net whose capacitance raises both least margins or leaves them unchanged has no limit from the margin. With every limited net at its limit the least margin of loop_n is 67.62 degrees at ff 5.6 uA peak_n loop_n and that of loop_p 67.93 degrees at ff 7.5 uA peak_p loop_p, so the greater fall from the bare schematic is 0.711 degrees.

Each loop testbench holds vin on a source, so its wiring changes no margin. In the block every feedback gate is on vout, and double injection reads wiring on fb exactly as wiring on vout.

========= ======= ======= ======= ======= ==== ================ ==========================
Amplifier     Net    Both  loop_n  loop_p Rank            Limit           Least with 10 fF
                      deg     deg     deg                    fF                         at
========= ======= ======= ======= ======= ==== ================ ==========================
       EN      n1 -0.3593 -0.3593 -0.0030    1              3.8    ff 5.6 uA peak_n loop_n
       EN      n2 +0.0109 +0.0109 +0.0001   14     none, raises    ff 5.6 uA peak_n loop_n
       EN     out +0.0232 +0.0232 -0.0001    9   1000 (ceiling)    ff 5.6 uA peak_n loop_n
       EN      fb -0.0061 -0.0061 -0.0070    4            191.8    ff 5.6 uA peak_n loop_n
       EN     vin +0.0000 +0.0000 +0.0000   11  none, no change    ff 5.6 uA peak_n loop_n
       EN    lead +0.1675 +0.1675 +0.0008   16     none, raises    ff 5.6 uA peak_n loop_n
       EN  tail_a +0.0207 +0.0207 -0.0004    8   1000 (ceiling)    ff 5.6 uA peak_n loop_n
       EN  tail_b +0.2056 +0.2056 +0.0008   17     none, raises    ff 5.6 uA peak_n loop_n
       EN cascode -0.0018 -0.0018 -0.0001    7            739.0    ff 5.6 uA peak_n loop_n
       EP      n1 -0.0006 -0.0006 -0.2394    2              5.6    ff 5.6 uA peak_n loop_n
       EP      n2 -0.0000 -0.0000 +0.0046   10   1000 (ceiling)    ff 5.6 uA peak_n loop_n
       EP     out +0.0031 +0.0031 -0.0213    3             63.4    ff 5.6 uA peak_n loop_n
       EP      fb -0.0061 -0.0061 -0.0070    5            191.8    ff 5.6 uA peak_n loop_n
       EP     vin +0.0000 +0.0000 +0.0000   12  none, no change    ff 5.6 uA peak_n loop_n
       EP    lead +0.0030 +0.0030 +0.1093   19     none, raises    ff 5.6 uA peak_n loop_n
       EP  tail_a +0.0001 +0.0001 +0.0110   15     none, raises    ff 5.6 uA peak_n loop_n
       EP  tail_b +0.0013 +0.0013 +0.0966   18     none, raises    ff 5.6 uA peak_n loop_n
       EP cascode +0.0000 +0.0000 +0.0003   13     none, raises    ff 5.6 uA peak_n loop_n
        -    vout -0.0061 -0.0061 -0.0070    6            191.8    ff 5.6 uA peak_n loop_n
========= ======= ======= ======= ======= ==== ================ ==========================

