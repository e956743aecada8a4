* kit devices at the paths the rails bench probes, on a supply of their own
* The currents of MN and MP are forced through each diode-connected device, 1 mA for each volt
* on mn_ma and mp_ma. Each device has one instance a finger, of unequal widths, so the forced
* current splits unequally and only the sum over every finger gives it back.
.subckt standin_rails_output vss mn_ma mp_ma
Vsupply supply vss 2
Bforce_n supply drain_n i = 1m * v(mn_ma, vss)
XMN_1 drain_n drain_n vss vss sg13_hv_nmos w=5u l=0.45u ng=1
XMN_2 drain_n drain_n vss vss sg13_hv_nmos w=10u l=0.45u ng=1
XMN_3 drain_n drain_n vss vss sg13_hv_nmos w=15u l=0.45u ng=1
XMN_4 drain_n drain_n vss vss sg13_hv_nmos w=5u l=0.45u ng=1
XMN_5 drain_n drain_n vss vss sg13_hv_nmos w=10u l=0.45u ng=1
XMN_6 drain_n drain_n vss vss sg13_hv_nmos w=15u l=0.45u ng=1
XMN_7 drain_n drain_n vss vss sg13_hv_nmos w=5u l=0.45u ng=1
XMN_8 drain_n drain_n vss vss sg13_hv_nmos w=10u l=0.45u ng=1
XMN_9 drain_n drain_n vss vss sg13_hv_nmos w=15u l=0.45u ng=1
XMN_10 drain_n drain_n vss vss sg13_hv_nmos w=5u l=0.45u ng=1
XMN_11 drain_n drain_n vss vss sg13_hv_nmos w=10u l=0.45u ng=1
XMN_12 drain_n drain_n vss vss sg13_hv_nmos w=15u l=0.45u ng=1
XMN_13 drain_n drain_n vss vss sg13_hv_nmos w=5u l=0.45u ng=1
XMN_14 drain_n drain_n vss vss sg13_hv_nmos w=10u l=0.45u ng=1
XMN_15 drain_n drain_n vss vss sg13_hv_nmos w=15u l=0.45u ng=1
XMN_16 drain_n drain_n vss vss sg13_hv_nmos w=5u l=0.45u ng=1
XMN_17 drain_n drain_n vss vss sg13_hv_nmos w=10u l=0.45u ng=1
XMN_18 drain_n drain_n vss vss sg13_hv_nmos w=15u l=0.45u ng=1
XMN_19 drain_n drain_n vss vss sg13_hv_nmos w=5u l=0.45u ng=1
XMN_20 drain_n drain_n vss vss sg13_hv_nmos w=10u l=0.45u ng=1
Bforce_p drain_p vss i = 1m * v(mp_ma, vss)
XMP_1 drain_p drain_p supply supply sg13_hv_pmos w=5u l=0.4u ng=1
XMP_2 drain_p drain_p supply supply sg13_hv_pmos w=10u l=0.4u ng=1
XMP_3 drain_p drain_p supply supply sg13_hv_pmos w=15u l=0.4u ng=1
XMP_4 drain_p drain_p supply supply sg13_hv_pmos w=20u l=0.4u ng=1
XMP_5 drain_p drain_p supply supply sg13_hv_pmos w=5u l=0.4u ng=1
XMP_6 drain_p drain_p supply supply sg13_hv_pmos w=10u l=0.4u ng=1
XMP_7 drain_p drain_p supply supply sg13_hv_pmos w=15u l=0.4u ng=1
XMP_8 drain_p drain_p supply supply sg13_hv_pmos w=20u l=0.4u ng=1
XMP_9 drain_p drain_p supply supply sg13_hv_pmos w=5u l=0.4u ng=1
XMP_10 drain_p drain_p supply supply sg13_hv_pmos w=10u l=0.4u ng=1
XMP_11 drain_p drain_p supply supply sg13_hv_pmos w=15u l=0.4u ng=1
XMP_12 drain_p drain_p supply supply sg13_hv_pmos w=20u l=0.4u ng=1
XMP_13 drain_p drain_p supply supply sg13_hv_pmos w=5u l=0.4u ng=1
XMP_14 drain_p drain_p supply supply sg13_hv_pmos w=10u l=0.4u ng=1
XMP_15 drain_p drain_p supply supply sg13_hv_pmos w=15u l=0.4u ng=1
XMP_16 drain_p drain_p supply supply sg13_hv_pmos w=20u l=0.4u ng=1
XMP_17 drain_p drain_p supply supply sg13_hv_pmos w=5u l=0.4u ng=1
XMP_18 drain_p drain_p supply supply sg13_hv_pmos w=10u l=0.4u ng=1
XMP_19 drain_p drain_p supply supply sg13_hv_pmos w=15u l=0.4u ng=1
XMP_20 drain_p drain_p supply supply sg13_hv_pmos w=20u l=0.4u ng=1
XMP_21 drain_p drain_p supply supply sg13_hv_pmos w=5u l=0.4u ng=1
XMP_22 drain_p drain_p supply supply sg13_hv_pmos w=10u l=0.4u ng=1
XMP_23 drain_p drain_p supply supply sg13_hv_pmos w=15u l=0.4u ng=1
XMP_24 drain_p drain_p supply supply sg13_hv_pmos w=20u l=0.4u ng=1
XMP_25 drain_p drain_p supply supply sg13_hv_pmos w=5u l=0.4u ng=1
XMP_26 drain_p drain_p supply supply sg13_hv_pmos w=10u l=0.4u ng=1
XMP_27 drain_p drain_p supply supply sg13_hv_pmos w=15u l=0.4u ng=1
XMP_28 drain_p drain_p supply supply sg13_hv_pmos w=20u l=0.4u ng=1
XMP_29 drain_p drain_p supply supply sg13_hv_pmos w=5u l=0.4u ng=1
XMP_30 drain_p drain_p supply supply sg13_hv_pmos w=10u l=0.4u ng=1
XMP_31 drain_p drain_p supply supply sg13_hv_pmos w=15u l=0.4u ng=1
XMP_32 drain_p drain_p supply supply sg13_hv_pmos w=20u l=0.4u ng=1
XMP_33 drain_p drain_p supply supply sg13_hv_pmos w=5u l=0.4u ng=1
XMP_34 drain_p drain_p supply supply sg13_hv_pmos w=10u l=0.4u ng=1
XMP_35 drain_p drain_p supply supply sg13_hv_pmos w=15u l=0.4u ng=1
XMP_36 drain_p drain_p supply supply sg13_hv_pmos w=20u l=0.4u ng=1
XMP_37 drain_p drain_p supply supply sg13_hv_pmos w=5u l=0.4u ng=1
XMP_38 drain_p drain_p supply supply sg13_hv_pmos w=10u l=0.4u ng=1
XMP_39 drain_p drain_p supply supply sg13_hv_pmos w=15u l=0.4u ng=1
XMP_40 drain_p drain_p supply supply sg13_hv_pmos w=20u l=0.4u ng=1
XMP_41 drain_p drain_p supply supply sg13_hv_pmos w=5u l=0.4u ng=1
XMP_42 drain_p drain_p supply supply sg13_hv_pmos w=10u l=0.4u ng=1
XMP_43 drain_p drain_p supply supply sg13_hv_pmos w=15u l=0.4u ng=1
XMP_44 drain_p drain_p supply supply sg13_hv_pmos w=20u l=0.4u ng=1
XMP_45 drain_p drain_p supply supply sg13_hv_pmos w=5u l=0.4u ng=1
XMP_46 drain_p drain_p supply supply sg13_hv_pmos w=10u l=0.4u ng=1
XMP_47 drain_p drain_p supply supply sg13_hv_pmos w=15u l=0.4u ng=1
XMP_48 drain_p drain_p supply supply sg13_hv_pmos w=20u l=0.4u ng=1
XMP_49 drain_p drain_p supply supply sg13_hv_pmos w=5u l=0.4u ng=1
XMP_50 drain_p drain_p supply supply sg13_hv_pmos w=10u l=0.4u ng=1
XMP_51 drain_p drain_p supply supply sg13_hv_pmos w=15u l=0.4u ng=1
XMP_52 drain_p drain_p supply supply sg13_hv_pmos w=20u l=0.4u ng=1
XMP_53 drain_p drain_p supply supply sg13_hv_pmos w=5u l=0.4u ng=1
XMP_54 drain_p drain_p supply supply sg13_hv_pmos w=10u l=0.4u ng=1
XMP_55 drain_p drain_p supply supply sg13_hv_pmos w=15u l=0.4u ng=1
XMP_56 drain_p drain_p supply supply sg13_hv_pmos w=20u l=0.4u ng=1
XMP_57 drain_p drain_p supply supply sg13_hv_pmos w=5u l=0.4u ng=1
XMP_58 drain_p drain_p supply supply sg13_hv_pmos w=10u l=0.4u ng=1
XMP_59 drain_p drain_p supply supply sg13_hv_pmos w=15u l=0.4u ng=1
XMP_60 drain_p drain_p supply supply sg13_hv_pmos w=20u l=0.4u ng=1
.ends standin_rails_output
