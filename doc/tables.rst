gm/ID tables
============

The sizer reads the devices from tables that ngspice sweeps at every corner of cornerMOShv.lib.
Each table holds the drain current, gm/ID, gm, gmb, gds, cgg, cgd, cdb and VDSsat per um of
width over the grid below, and a second table holds the channel conductance at VDS near 0.
The tables are built into build/tables by ``make tables`` and are not committed.

.. list-table::
   :header-rows: 1

   * - Axis
     - Points
   * - Corner
     - mos_tt, mos_ss, mos_ff, mos_sf, mos_fs
   * - Temperature (C)
     - -40, 27, 85
   * - L (um)
     - 0.45, 0.5, 0.7, 1, 2, 4 for sg13_hv_nmos; 0.4, 0.5, 0.7, 1, 2, 4 for sg13_hv_pmos
   * - Finger width (um)
     - 2, 5, 10, 25, 50, each swept as one instance of 1 finger
   * - VSB (V)
     - 0, 0.4, 0.8, 1.2, 1.6, 2.2, 2.8, 3.4
   * - VDS (V)
     - 0.3, 0.8, 1.65, 2.5, 3.3
   * - VGS (V)
     - 0 to 3.3 in steps of 0.01
   * - Triode VDS (V)
     - plus and minus 0.01

PMOS voltages are magnitudes in the device's own sense (VSG, VSD and VBS), with the bulk on its rail.
A lookup interpolates in VGS or gm/ID, VDS and VSB inside the grid and refuses any other temperature, length, finger width or corner.

Figures
-------

The figures are read at VDS = 0.8 V, VSB = 0 and a finger width of 10 um.
Peak gm/ID and the triode conductance gch (at VGS = 3.3 V) are given at the shortest length,
and ID/W at gm/ID = 10 /V at every length.

sg13_hv_nmos
~~~~~~~~~~~~

========== ========== ========== ========== ========== ========== ========== ========== ========== ==========
    corner      T (C) peak gm/ID  ID/W 0.45   ID/W 0.5   ID/W 0.7     ID/W 1     ID/W 2     ID/W 4        gch
                            (/V)    (uA/um)    (uA/um)    (uA/um)    (uA/um)    (uA/um)    (uA/um)    (uS/um)
========== ========== ========== ========== ========== ========== ========== ========== ========== ==========
    mos_tt        -40       36.4       6.37       5.40       3.32       2.05       0.90       0.42        903
    mos_tt         27       28.1       4.59       3.90       2.42       1.52       0.67       0.32        717
    mos_tt         85       23.1       3.31       2.82       1.77       1.12       0.50       0.23        594
    mos_ss        -40       36.4       5.96       5.06       3.11       1.93       0.84       0.40        853
    mos_ss         27       28.2       4.34       3.68       2.29       1.43       0.63       0.30        675
    mos_ss         85       23.2       3.15       2.68       1.68       1.05       0.47       0.22        558
    mos_ff        -40       36.4       6.80       5.75       3.53       2.19       0.96       0.45        966
    mos_ff         27       28.1       4.85       4.12       2.57       1.62       0.72       0.34        769
    mos_ff         85       23.0       3.47       2.97       1.88       1.18       0.53       0.25        638
    mos_sf        -40       36.4       6.17       5.23       3.21       1.99       0.87       0.41        878
    mos_sf         27       28.1       4.46       3.79       2.36       1.47       0.65       0.31        696
    mos_sf         85       23.2       3.23       2.75       1.72       1.09       0.48       0.23        576
    mos_fs        -40       36.4       6.58       5.57       3.42       2.11       0.93       0.44        935
    mos_fs         27       28.1       4.72       4.01       2.50       1.57       0.69       0.33        742
    mos_fs         85       23.0       3.39       2.90       1.83       1.15       0.51       0.24        616
========== ========== ========== ========== ========== ========== ========== ========== ========== ==========

ID/W at gm/ID = 10 /V for each finger width at mos_tt and 27 C, in uA/um:

========== ========== ========== ========== ========== ==========
    L (um)       2 um       5 um      10 um      25 um      50 um
========== ========== ========== ========== ========== ==========
      0.45       5.39       4.90       4.59       4.43       4.36
       0.5       4.73       4.13       3.90       3.78       3.72
       0.7       2.95       2.52       2.42       2.38       2.36
         1       1.69       1.54       1.52       1.51       1.50
         2       0.67       0.67       0.67       0.68       0.68
         4       0.30       0.31       0.32       0.32       0.32
========== ========== ========== ========== ========== ==========

.. figure:: charts/sg13_hv_nmos_gm_id.svg

   gm/ID against ID/W of sg13_hv_nmos at mos_tt, 27 C, VDS = 0.8 V, VSB = 0, every length

.. figure:: charts/sg13_hv_nmos_gm_cgg.svg

   gm/Cgg against gm/ID of sg13_hv_nmos at mos_tt, 27 C, VDS = 0.8 V, VSB = 0, every length

sg13_hv_pmos
~~~~~~~~~~~~

========== ========== ========== ========== ========== ========== ========== ========== ========== ==========
    corner      T (C) peak gm/ID   ID/W 0.4   ID/W 0.5   ID/W 0.7     ID/W 1     ID/W 2     ID/W 4        gch
                            (/V)    (uA/um)    (uA/um)    (uA/um)    (uA/um)    (uA/um)    (uA/um)    (uS/um)
========== ========== ========== ========== ========== ========== ========== ========== ========== ==========
    mos_tt        -40       34.4       1.50       1.22       0.90       0.63       0.31       0.15        240
    mos_tt         27       26.1       1.17       0.91       0.64       0.44       0.21       0.10        213
    mos_tt         85       21.3       0.90       0.68       0.47       0.31       0.15       0.07        193
    mos_ss        -40       34.2       1.42       1.15       0.85       0.60       0.29       0.14        175
    mos_ss         27       25.9       1.10       0.86       0.61       0.41       0.20       0.09        157
    mos_ss         85       21.2       0.85       0.65       0.44       0.29       0.14       0.07        144
    mos_ff        -40       34.6       1.60       1.29       0.95       0.67       0.32       0.16        300
    mos_ff         27       26.3       1.24       0.96       0.68       0.46       0.22       0.11        264
    mos_ff         85       21.5       0.96       0.72       0.49       0.33       0.15       0.07        237
    mos_sf        -40       34.5       1.55       1.25       0.92       0.65       0.31       0.15        272
    mos_sf         27       26.2       1.20       0.94       0.66       0.45       0.21       0.10        240
    mos_sf         85       21.4       0.93       0.70       0.48       0.32       0.15       0.07        216
    mos_fs        -40       34.3       1.46       1.18       0.87       0.61       0.30       0.14        209
    mos_fs         27       26.0       1.13       0.88       0.62       0.43       0.20       0.10        187
    mos_fs         85       21.3       0.88       0.66       0.45       0.30       0.14       0.07        170
========== ========== ========== ========== ========== ========== ========== ========== ========== ==========

ID/W at gm/ID = 10 /V for each finger width at mos_tt and 27 C, in uA/um:

========== ========== ========== ========== ========== ==========
    L (um)       2 um       5 um      10 um      25 um      50 um
========== ========== ========== ========== ========== ==========
       0.4       1.25       1.19       1.17       1.15       1.14
       0.5       0.97       0.93       0.91       0.90       0.89
       0.7       0.67       0.65       0.64       0.63       0.63
         1       0.46       0.44       0.44       0.43       0.43
         2       0.22       0.21       0.21       0.21       0.21
         4       0.10       0.10       0.10       0.10       0.10
========== ========== ========== ========== ========== ==========

.. figure:: charts/sg13_hv_pmos_gm_id.svg

   gm/ID against ID/W of sg13_hv_pmos at mos_tt, 27 C, VDS = 0.8 V, VSB = 0, every length

.. figure:: charts/sg13_hv_pmos_gm_cgg.svg

   gm/Cgg against gm/ID of sg13_hv_pmos at mos_tt, 27 C, VDS = 0.8 V, VSB = 0, every length

Mismatch
--------

A_VT is fitted to the spread of VGS over diode-connected pairs at 0.1 uA per square, one op at 27 C
with mos_tt_mismatch (100 pairs a gate area, fixed seeds). At that current the spread of VGS is taken as the spread of VT.

============ ============ ============ ============ ============ ============ ============
       model       W (um)       L (um)        pairs         seed   sigma (mV) A_VT (mV um)
============ ============ ============ ============ ============ ============ ============
sg13_hv_nmos            2            1          100         1001         6.24         8.82
sg13_hv_pmos            2            1          100         1001         4.74         6.70
sg13_hv_nmos           10            4          100         1002         1.49         9.41
sg13_hv_pmos           10            4          100         1002         1.16         7.36
============ ============ ============ ============ ============ ============ ============

The fitted A_VT of sg13_hv_nmos is 9.12 mV um.
The fitted A_VT of sg13_hv_pmos is 7.04 mV um.

The kit also draws the channel length of every instance with a fixed sigma, whatever its area. A second run draws the length alone (the kit's delvto, factuo and dw draws set to zero) in 60 diode-connected pairs of 2 fingers of 2 um at each swept length, VSB and density. The table gives sigma of delta VGS of a pair in mV. The mismatch budget divides it by the square root of 2 for one instance, and by the square root of the number of instances that a device is drawn as.

============ ====== ======= ========== ========== ========== ========== ========== ========== ==========
       model L (um) VSB (V) 0.03 uA/sq  0.1 uA/sq  0.3 uA/sq    1 uA/sq    3 uA/sq   10 uA/sq   30 uA/sq
============ ====== ======= ========== ========== ========== ========== ========== ========== ==========
sg13_hv_nmos   0.45       0      2.239      2.121      2.028      2.277      3.005      3.104      5.257
sg13_hv_nmos   0.45     0.8      3.249      2.516      3.384      3.079      3.492      5.069      5.932
sg13_hv_nmos   0.45     1.6      4.283      4.313      4.110      4.156      5.611      5.698      8.212
sg13_hv_nmos    0.5       0      0.825      1.007      0.982      1.331      1.573      2.429      4.424
sg13_hv_nmos    0.5     0.8      1.600      1.671      1.565      1.968      2.343      3.105      4.341
sg13_hv_nmos    0.5     1.6      2.161      1.998      2.357      2.443      3.167      4.168      4.991
sg13_hv_nmos    0.7       0      0.206      0.316      0.420      0.754      1.039      1.813      3.057
sg13_hv_nmos    0.7     0.8      0.527      0.572      0.813      1.027      1.292      2.492      3.027
sg13_hv_nmos    0.7     1.6      0.769      0.786      0.887      1.415      1.798      2.095      3.316
sg13_hv_nmos      1       0      0.013      0.046      0.150      0.350      0.594      0.977      1.949
sg13_hv_nmos      1     0.8      0.114      0.126      0.287      0.453      0.769      1.201      2.011
sg13_hv_nmos      1     1.6      0.271      0.239      0.357      0.530      0.867      1.323      1.906
sg13_hv_nmos      2       0      0.024      0.043      0.099      0.169      0.291      0.481      0.907
sg13_hv_nmos      2     0.8      0.046      0.054      0.108      0.207      0.269      0.640      0.878
sg13_hv_nmos      2     1.6      0.058      0.076      0.119      0.211      0.330      0.511      0.816
sg13_hv_nmos      4       0      0.024      0.037      0.059      0.099      0.156      0.272      0.389
sg13_hv_nmos      4     0.8      0.034      0.040      0.053      0.088      0.137      0.270      0.419
sg13_hv_nmos      4     1.6      0.031      0.044      0.059      0.097      0.148      0.282      0.398
sg13_hv_pmos    0.4       0      1.757      1.677      2.356      2.849      4.379      7.579     11.660
sg13_hv_pmos    0.4     0.8      3.061      2.975      2.874      4.128      4.595      7.250     13.625
sg13_hv_pmos    0.4     1.6      3.515      3.286      4.106      5.908      6.402     11.441     11.796
sg13_hv_pmos    0.5       0      1.120      1.052      1.343      2.136      2.800      4.688      7.399
sg13_hv_pmos    0.5     0.8      1.724      1.889      1.905      2.415      3.210      4.929      8.691
sg13_hv_pmos    0.5     1.6      1.504      2.322      2.422      2.461      3.576      5.495      8.943
sg13_hv_pmos    0.7       0      0.562      0.659      0.807      1.117      1.705      2.817      5.562
sg13_hv_pmos    0.7     0.8      0.778      0.752      0.898      1.347      2.253      3.272      5.816
sg13_hv_pmos    0.7     1.6      0.704      1.042      0.993      1.549      2.185      3.729      5.732
sg13_hv_pmos      1       0      0.336      0.372      0.554      0.818      1.125      1.887      3.325
sg13_hv_pmos      1     0.8      0.406      0.381      0.598      0.664      1.166      2.757      3.375
sg13_hv_pmos      1     1.6      0.337      0.478      0.625      0.816      1.451      2.258      4.323
sg13_hv_pmos      2       0      0.103      0.142      0.230      0.388      0.563      1.028      1.758
sg13_hv_pmos      2     0.8      0.107      0.163      0.227      0.291      0.572      0.959      2.024
sg13_hv_pmos      2     1.6      0.119      0.166      0.218      0.405      0.663      0.920      2.009
sg13_hv_pmos      4       0      0.058      0.061      0.104      0.199      0.255      0.449      0.801
sg13_hv_pmos      4     0.8      0.046      0.067      0.096      0.178      0.294      0.566      0.993
sg13_hv_pmos      4     1.6      0.046      0.073      0.104      0.185      0.227      0.562      0.833
============ ====== ======= ========== ========== ========== ========== ========== ========== ==========

Build
-----

``make tables`` runs ``argyle-sizer tables --grid designs/tables.toml``, one ngspice run a corner, one for A_VT and one for each length and VSB of the length draw.
The tables of this page were swept as follows.

* generated by argyle-sizer 0.1.0 tables from designs/tables.toml
* kit /opt/pdk/ihp-sg13g2 ([Unreleased] - 2024-10-14), MOS models sha256 18835824b921440b
* swept with ngspice-45

This page and its charts are generated from those tables by ``argyle-sizer summary``, and ``make views`` copies them into doc/.
Sign-off holds the copies equal to a fresh build.
