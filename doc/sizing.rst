.. written by argyle-sizer size from designs/line_driver.toml

======= ============= ======== ====== ======== ========
 Device         Model     W um   L um  Fingers    ID uA
======= ============= ======== ====== ======== ========
     M1  sg13_hv_pmos    600.0   0.50       12     90.5
     M2  sg13_hv_pmos    600.0   0.50       12     90.5
     M3  sg13_hv_nmos     35.0   1.00        7     90.5
    M3B  sg13_hv_nmos     35.0   1.00        7     90.5
     M4  sg13_hv_nmos     70.0   1.00       14    180.4
     M5  sg13_hv_pmos   1500.0   2.00       30    181.0
     M6  sg13_hv_pmos   1500.0   2.00       30    180.8
    M6C  sg13_hv_pmos    250.0   1.00        5    180.8
     M7  sg13_hv_pmos    390.0   2.00       39     47.5
    MD1  sg13_hv_nmos     10.0   0.45        1     47.8
    MC1  sg13_hv_nmos      2.0   1.00        1      0.0
   MC1P  sg13_hv_pmos     52.0   1.00       26      0.0
     M8  sg13_hv_nmos    384.0   0.50      192    182.5
     M9  sg13_hv_nmos    384.0   0.50      192    182.7
    M10  sg13_hv_pmos     80.0   1.00        8    182.7
   M10B  sg13_hv_pmos     80.0   1.00        8    182.5
    M11  sg13_hv_pmos    160.0   1.00       16    364.6
    M12  sg13_hv_nmos   1000.0   2.00       20    365.3
    M13  sg13_hv_nmos   1000.0   2.00       20    360.0
   M13C  sg13_hv_nmos    150.0   1.00        6    360.0
    M14  sg13_hv_nmos    180.0   2.00       18     72.6
    MD2  sg13_hv_pmos     30.0   0.40        3     68.1
    MC2  sg13_hv_pmos     22.0   1.00       11      0.0
     MN  sg13_hv_nmos    200.0   0.45       20   1215.5
     MP  sg13_hv_pmos    600.0   0.40       60   1216.9
    MB1  sg13_hv_nmos     20.0   2.00       10      7.5
    MB2  sg13_hv_nmos     10.0   2.00        5      3.8
    MB3  sg13_hv_nmos     10.0   2.00        5      3.8
    MB4  sg13_hv_pmos     30.0   2.00       15      3.8
======= ============= ======== ====== ======== ========

===== =========== ============================
 Part       Value                     Drawn as
===== =========== ============================
  CC1    1.030 pF    cap_cmim, 26.14 um square
  RA1   17.3 kohm         rppd, 1.0 x 66.22 um
  RD1    1.0 kohm          rppd, 1.0 x 3.60 um
  CC2    1.892 pF    cap_cmim, 35.47 um square
  RA2    4.5 kohm         rppd, 1.0 x 16.88 um
  RD2     391 ohm          rppd, 1.0 x 1.24 um
===== =========== ============================

======= ===== ====== ===== ====== ===== ========= ===== ====== ======== ===== =====
 Corner ibias loop_n       loop_p       loop_both                closed    MP    iq
           uA    MHz   deg    MHz   deg       MHz   deg p2 MHz f3db MHz    mA    mA
======= ===== ====== ===== ====== ===== ========= ===== ====== ======== ===== =====
     tt   5.6   20.5  95.9   22.3  94.2      43.5  82.6  139.0     58.3 0.967 1.874
     tt   7.5   25.6  94.3   27.9  91.8      54.8  81.7  162.0     72.1 1.217 2.428
     tt   9.4   30.1  93.6   32.7  90.8      65.0  81.5  181.5     84.4 1.472 2.987
     ss   5.6   14.6 100.4   15.5 101.9      31.5  90.3  134.9     38.8 0.891 1.801
     ss   7.5   18.6  98.5   20.0  99.1      40.7  89.6  155.2     48.3 1.135 2.351
     ss   9.4   22.1  97.6   23.8  98.2      49.2  89.5  172.0     56.7 1.372 2.893
     ff   5.6   29.4  90.1   30.5  87.3      59.4  74.0  137.3     88.7 1.069 1.970
     ff   7.5   36.4  88.7   37.8  85.0      73.7  72.8  162.4    109.8 1.379 2.581
     ff   9.4   42.1  88.2   43.8  83.9      85.9  72.4  184.0    128.0 1.656 3.157
 ss_bcs   5.6   18.0  99.1   18.9 100.0      38.2  85.7  127.2        - 0.902 1.812
 ss_bcs   7.5   23.2  96.4   24.6  96.5      49.8  83.9  147.0        - 1.155 2.371
 ss_bcs   9.4   27.8  95.0   29.6  95.0      60.6  82.9  163.3        - 1.401 2.922
 ff_wcs   5.6   23.6  92.7   24.8  90.3      48.6  79.9  149.9        - 1.067 1.969
 ff_wcs   7.5   28.8  91.9   30.4  88.6      59.8  79.7  177.8        - 1.376 2.578
 ff_wcs   9.4   33.0  91.8   35.0  87.9      69.2  79.9  201.3        - 1.646 3.148
======= ===== ====== ===== ====== ===== ========= ===== ====== ======== ===== =====

======= ===== ===================== ====== ====== ===================== ====== ======
 Corner ibias loop_n at vmid - peak               loop_p at vmid + peak
           uA               ugf MHz pm deg p2 MHz               ugf MHz pm deg p2 MHz
======= ===== ===================== ====== ====== ===================== ====== ======
     tt   5.6                  47.5   71.6  101.6                  54.7   75.9  140.3
     tt   7.5                  55.7   73.2  126.4                  67.5   76.9  164.0
     tt   9.4                  61.8   74.7  147.7                  77.8   77.7  181.0
     ss   5.6                  35.0   77.1   94.4                  44.0   87.0  135.9
     ss   7.5                  41.1   78.6  118.5                  56.7   87.5  153.5
     ss   9.4                  45.3   80.0  139.2                  68.2   87.4  166.2
     ff   5.6                  65.2   64.2  107.6                  68.9   65.9  129.4
     ff   7.5                  76.0   66.0  132.3                  82.8   66.6  156.3
     ff   9.4                  84.0   67.5  153.5                  93.6   67.3  177.2
 ss_bcs   5.6                  42.0   71.4   86.4                  49.9   80.3  127.0
 ss_bcs   7.5                  50.2   72.5  108.2                  64.8   80.0  146.1
 ss_bcs   9.4                  56.0   73.8  126.8                  78.0   79.2  159.5
 ff_wcs   5.6                  53.2   71.6  116.8                  58.8   72.9  149.2
 ff_wcs   7.5                  61.1   73.7  144.8                  69.7   74.3  177.5
 ff_wcs   9.4                  66.8   75.4  168.7                  78.0   75.6  199.0
======= ===== ===================== ====== ====== ===================== ====== ======

======= ===== ====== ====== ====== ===== ===== ====== ===== ===== ===== ====== =====
 Corner ibias   Loop  gm_in    C_C    gm       factor         R_C       R 2.34
           uA            mS     pF  rest  peak   rest  peak  rest  peak   rest  peak
======= ===== ====== ====== ====== ===== ===== ====== ===== ===== ===== ====== =====
     tt   5.6 loop_n  0.776  1.030   9.5  30.9   0.32  0.61  1276   612    612   327
     tt   5.6 loop_p  1.987  1.892   8.6  29.5   0.30  0.60   644   780    410   205
     tt   7.5 loop_n  0.883  1.030  11.0  31.0   0.35  0.61  1203   610    575   327
     tt   7.5 loop_p  2.274  1.892   9.9  29.6   0.33  0.60   650   782    383   204
     tt   9.4 loop_n  0.966  1.030  12.3  31.1   0.38  0.61  1142   608    545   326
     tt   9.4 loop_p  2.493  1.892  11.0  29.7   0.36  0.60   657   783    361   203
     ss   5.6 loop_n  0.679  1.132   7.8  25.8   0.28  0.56  1549   711    618   337
     ss   5.6 loop_p  1.652  2.081   7.3  25.5   0.27  0.56   939  1249    416   208
     ss   7.5 loop_n  0.777  1.132   9.1  25.9   0.31  0.56  1447   707    579   336
     ss   7.5 loop_p  1.907  2.081   8.5  25.6   0.30  0.56   952  1254    386   207
     ss   9.4 loop_n  0.853  1.132  10.2  26.1   0.34  0.57  1369   704    550   335
     ss   9.4 loop_p  2.108  2.081   9.5  25.8   0.32  0.56   964  1258    364   206
     ff   5.6 loop_n  0.906  0.927  11.9  37.4   0.37  0.65   965   500    606   317
     ff   5.6 loop_p  2.282  1.704  10.3  34.1   0.34  0.63   440   500    406   203
     ff   7.5 loop_n  1.022  0.927  13.9  37.5   0.41  0.65   913   499    564   317
     ff   7.5 loop_p  2.595  1.704  12.0  34.2   0.37  0.63   444   501    376   202
     ff   9.4 loop_n  1.111  0.927  15.4  37.6   0.44  0.65   874   498    534   316
     ff   9.4 loop_p  2.838  1.704  13.3  34.3   0.40  0.63   447   501    356   202
 ss_bcs   5.6 loop_n  0.725  0.927   7.8  25.8   0.28  0.56  1545   713    725   403
 ss_bcs   5.6 loop_p  1.746  1.704   7.4  25.4   0.27  0.56   940  1246    476   245
 ss_bcs   7.5 loop_n  0.839  0.927   9.1  25.9   0.31  0.56  1441   709    680   402
 ss_bcs   7.5 loop_p  2.034  1.704   8.6  25.6   0.30  0.56   953  1252    443   244
 ss_bcs   9.4 loop_n  0.928  0.927  10.3  26.0   0.34  0.57  1361   705    647   401
 ss_bcs   9.4 loop_p  2.265  1.704   9.6  25.7   0.33  0.56   965  1256    418   244
 ff_wcs   5.6 loop_n  0.837  1.132  11.9  37.5   0.37  0.65   965   499    511   265
 ff_wcs   5.6 loop_p  2.125  2.081  10.3  34.1   0.34  0.63   440   500    350   171
 ff_wcs   7.5 loop_n  0.935  1.132  13.9  37.6   0.41  0.65   913   498    475   264
 ff_wcs   7.5 loop_p  2.395  2.081  11.9  34.3   0.37  0.63   444   501    324   171
 ff_wcs   9.4 loop_n  1.008  1.132  15.4  37.7   0.44  0.65   875   497    450   264
 ff_wcs   9.4 loop_p  2.600  2.081  13.3  34.4   0.40  0.63   447   501    306   170
======= ===== ====== ====== ====== ===== ===== ====== ===== ===== ===== ====== =====

========================== ======== ======== ================================ ===
                    Target    Worst    Limit                               At Met
========================== ======== ======== ================================ ===
                 pm_loop_n   64.206    >= 64                 ff 5.6 uA peak_n yes
                 pm_loop_p   65.878    >= 64                 ff 5.6 uA peak_p yes
              pm_loop_both   62.836    >= 60                 ff 5.6 uA peak_n yes
                bw_3db_mhz   38.808   >= 100                   ss 5.6 uA rest  no
alone_crossover_margin_mhz    5.614     >= 0            tt 7.5 uA rest loop_n yes
 both_crossover_margin_mhz   14.813     >= 0         tt 7.5 uA rest loop_both yes
        both_crossover_mhz   85.930   <= 250                   ff 9.4 uA rest yes
                iq_high_ma    3.803   <= 4.5                        tt 9.4 uA yes
             output_low_ma    0.550   >= 0.4                        tt 5.6 uA yes
                headroom_v    0.889   <= 0.9           ss_cold 9.4 uA rest EN yes
          lead_overdrive_v    0.712   >= 0.4             ss 9.4 uA peak_n MC1 yes
            pinned_outputs    0.000     <= 0             ff_wcs 9.4 uA peak_p yes
========================== ======== ======== ================================ ===

========= ========= ====== ====== ======== ====== ======= ========= =========
Amplifier      Pair     VT      L To input  Input   Share         L     Input
                        mV     mV              mV         finger mV finger mV
========= ========= ====== ====== ======== ====== ======= ========= =========
       EN     M1:M2  0.406  1.068    1.000  1.143  10.8 %     0.308     0.510
       EN     M3:M4  1.335  0.561    1.675  2.425  48.8 %     0.184     2.256
       EN     M5:M6  0.129  0.184    2.489  0.559   2.6 %     0.039     0.334
       EN   M5A:M5B  0.182  0.213    0.554  0.155   0.2 %     0.055     0.105
       EN       M6C  0.426  0.528    0.001  0.001   0.0 %     0.236     0.001
       EN    M7:MB4  0.667  0.213    0.096  0.067   0.0 %     0.046     0.064
       EN    MD1:MN  3.115  2.865    0.078  0.329   0.9 %     2.023     0.289
       EP     M8:M9  0.658  1.638    1.000  1.766  25.9 %     0.118     0.669
       EP   M10:M11  0.682  1.049    0.789  0.987   8.1 %     0.321     0.595
       EP   M12:M13  0.204  0.130    1.977  0.478   1.9 %     0.034     0.409
       EP M12A:M12B  0.288  0.151    0.445  0.145   0.2 %     0.048     0.130
       EP      M13C  0.703  0.478    0.013  0.011   0.0 %     0.195     0.009
       EP   M14:MB1  1.075  0.154    0.121  0.132   0.1 %     0.043     0.130
       EP    MD2:MP  1.473  2.786    0.072  0.227   0.4 %     1.174     0.136
========= ========= ====== ====== ======== ====== ======= ========= =========

The offset shares above are sigma at tt and the nominal ibias. VT and L are the gate-referred offsets of each pair from the fitted A_VT and from the kit's per-instance draw of the channel length, and Input is their root sum of squares referred to the amplifier input. Because the kit draws the length once for each instance, L is given for two forms of the netlist. L, Input and Share count every device as one instance (the tail as its two halves), and the finger columns count every finger as an instance, which divides the draw of a device by the square root of its fingers. With every device one instance, the spread of the quiescent current is widest at tt and 9.4 uA, with a sigma of 0.270 mA (3.599 mV of offset difference at 0.0750 mA per mV). The current window is set from this form, which is the wider bound.
With every finger an instance, it is widest at tt and 9.4 uA, with a sigma of 0.200 mA (2.671 mV at 0.0750 mA per mV). The Monte Carlo report holds the figure of the sampled netlist's form against its runs.

Wiring limits
~~~~~~~~~~~~~

The wiring of each net below to ground must stay within its limit, so that the wiring of all nets together lowers the least phase margin of loop_n and that of loop_p by at most 1 degree. Each change is that of a least margin over every point at which the sizer judges the margins (each corner, each ibias, vin at vmid and at the loaded peak) for 10 fF added to one net alone, first of both loops together, then of each loop. The least margin of the bare schematic is 64.21 degrees at ff 5.6 uA peak_n loop_n. The least of both loops can sit on one loop while a net loads the other, so the limits follow the lower of the two loop columns. Each net whose capacitance lowers the least margin of either loop takes an equal share of the budget, and its limit is that share over its cost per fF. No limit is set above 1000 fF, and a net held there leaves the rest of its share to the others. A net whose capacitance raises both least margins or leaves them unchanged has no limit from the margin. With every limited net at its limit the least margin of loop_n is 69.54 degrees at ff 5.6 uA peak_n loop_n and that of loop_p 69.36 degrees at ff 5.6 uA peak_p loop_p, so neither falls below the bare schematic.

Each loop testbench holds vin on a source, so its wiring changes no margin. The fed gate (fb) hangs on the series source of the loop, so its wiring loads vout with the injected signal, as in the testbenches.

========= ======= ======= ======= ======= ==== ================ ==========================
Amplifier     Net    Both  loop_n  loop_p Rank            Limit           Least with 10 fF
                      deg     deg     deg                    fF                         at
========= ======= ======= ======= ======= ==== ================ ==========================
       EN      n1 -0.2657 -0.2657 +0.0001    1              4.7    ff 5.6 uA peak_n loop_n
       EN      n2 +0.0078 +0.0078 -0.0000   10   1000 (ceiling)    ff 5.6 uA peak_n loop_n
       EN     out +0.0243 +0.0243 -0.0024    7            512.4    ff 5.6 uA peak_n loop_n
       EN      fb +0.0013 +0.0013 +0.0000   11  none, no change    ff 5.6 uA peak_n loop_n
       EN     vin +0.0000 +0.0000 +0.0000   12  none, no change    ff 5.6 uA peak_n loop_n
       EN    lead +0.1358 +0.1358 -0.0034    5            363.4    ff 5.6 uA peak_n loop_n
       EN  tail_a +0.0213 +0.0213 +0.0000   17     none, raises    ff 5.6 uA peak_n loop_n
       EN  tail_b +0.1767 +0.1767 +0.0000   16     none, raises    ff 5.6 uA peak_n loop_n
       EN cascode -0.0016 -0.0016 -0.0000    8            764.7    ff 5.6 uA peak_n loop_n
       EP      n1 +0.0001 +0.0001 -0.1690    2              7.4    ff 5.6 uA peak_n loop_n
       EP      n2 +0.0000 +0.0000 +0.0041   15     none, raises    ff 5.6 uA peak_n loop_n
       EP     out -0.0021 -0.0021 -0.0127    3             98.3    ff 5.6 uA peak_n loop_n
       EP      fb +0.0000 +0.0000 +0.0011   13  none, no change    ff 5.6 uA peak_n loop_n
       EP     vin +0.0000 +0.0000 +0.0000   14  none, no change    ff 5.6 uA peak_n loop_n
       EP    lead -0.0027 -0.0027 +0.0904    6            468.7    ff 5.6 uA peak_n loop_n
       EP  tail_a +0.0000 +0.0000 +0.0093   18     none, raises    ff 5.6 uA peak_n loop_n
       EP  tail_b +0.0000 +0.0000 +0.0781   19     none, raises    ff 5.6 uA peak_n loop_n
       EP cascode -0.0000 -0.0000 +0.0002    9   1000 (ceiling)    ff 5.6 uA peak_n loop_n
        -    vout -0.0049 -0.0049 -0.0055    4            226.8    ff 5.6 uA peak_n loop_n
========= ======= ======= ======= ======= ==== ================ ==========================

