* kit devices at the paths the iq bench probes, each on supplies of its own
* Every device has one instance a finger, as the netlist writer draws it. The fingers of MN and
* MP differ in width, so a bench that reads one finger for all of them is caught.
.subckt standin_lead_n vss
Vsupply supply vss 2
Vgate gate vss 1.1
XMC1_1 drain gate vss vss sg13_hv_nmos w=2u l=1u ng=1
XMC1_2 drain gate vss vss sg13_hv_nmos w=2u l=1u ng=1
XMC1_3 drain gate vss vss sg13_hv_nmos w=2u l=1u ng=1
Vdrain supply drain 0
.ends standin_lead_n

.subckt standin_lead_p vss
Vsupply supply vss 2
Vgate gate supply -1.5
XMC2_1 drain gate supply supply sg13_hv_pmos w=4u l=1u ng=1
XMC2_2 drain gate supply supply sg13_hv_pmos w=4u l=1u ng=1
XMC2_3 drain gate supply supply sg13_hv_pmos w=4u l=1u ng=1
Vdrain drain vss 0
.ends standin_lead_p

.subckt standin_output vss
Vsupply supply vss 2
Vgate_n gate_n vss 0.9
XMN_1 drain_n gate_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMN_2 drain_n gate_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XMN_3 drain_n gate_n vss vss sg13_hv_nmos w=3u l=0.45u ng=1
XMN_4 drain_n gate_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMN_5 drain_n gate_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XMN_6 drain_n gate_n vss vss sg13_hv_nmos w=3u l=0.45u ng=1
XMN_7 drain_n gate_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMN_8 drain_n gate_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XMN_9 drain_n gate_n vss vss sg13_hv_nmos w=3u l=0.45u ng=1
XMN_10 drain_n gate_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMN_11 drain_n gate_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XMN_12 drain_n gate_n vss vss sg13_hv_nmos w=3u l=0.45u ng=1
XMN_13 drain_n gate_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMN_14 drain_n gate_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XMN_15 drain_n gate_n vss vss sg13_hv_nmos w=3u l=0.45u ng=1
XMN_16 drain_n gate_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMN_17 drain_n gate_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XMN_18 drain_n gate_n vss vss sg13_hv_nmos w=3u l=0.45u ng=1
XMN_19 drain_n gate_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMN_20 drain_n gate_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1
Vdrain_n supply drain_n 0
Vgate_p gate_p supply -1.3
XMP_1 drain_p gate_p supply supply sg13_hv_pmos w=1u l=0.45u ng=1
XMP_2 drain_p gate_p supply supply sg13_hv_pmos w=2u l=0.45u ng=1
XMP_3 drain_p gate_p supply supply sg13_hv_pmos w=3u l=0.45u ng=1
XMP_4 drain_p gate_p supply supply sg13_hv_pmos w=4u l=0.45u ng=1
XMP_5 drain_p gate_p supply supply sg13_hv_pmos w=1u l=0.45u ng=1
XMP_6 drain_p gate_p supply supply sg13_hv_pmos w=2u l=0.45u ng=1
XMP_7 drain_p gate_p supply supply sg13_hv_pmos w=3u l=0.45u ng=1
XMP_8 drain_p gate_p supply supply sg13_hv_pmos w=4u l=0.45u ng=1
XMP_9 drain_p gate_p supply supply sg13_hv_pmos w=1u l=0.45u ng=1
XMP_10 drain_p gate_p supply supply sg13_hv_pmos w=2u l=0.45u ng=1
XMP_11 drain_p gate_p supply supply sg13_hv_pmos w=3u l=0.45u ng=1
XMP_12 drain_p gate_p supply supply sg13_hv_pmos w=4u l=0.45u ng=1
XMP_13 drain_p gate_p supply supply sg13_hv_pmos w=1u l=0.45u ng=1
XMP_14 drain_p gate_p supply supply sg13_hv_pmos w=2u l=0.45u ng=1
XMP_15 drain_p gate_p supply supply sg13_hv_pmos w=3u l=0.45u ng=1
XMP_16 drain_p gate_p supply supply sg13_hv_pmos w=4u l=0.45u ng=1
XMP_17 drain_p gate_p supply supply sg13_hv_pmos w=1u l=0.45u ng=1
XMP_18 drain_p gate_p supply supply sg13_hv_pmos w=2u l=0.45u ng=1
XMP_19 drain_p gate_p supply supply sg13_hv_pmos w=3u l=0.45u ng=1
XMP_20 drain_p gate_p supply supply sg13_hv_pmos w=4u l=0.45u ng=1
XMP_21 drain_p gate_p supply supply sg13_hv_pmos w=1u l=0.45u ng=1
XMP_22 drain_p gate_p supply supply sg13_hv_pmos w=2u l=0.45u ng=1
XMP_23 drain_p gate_p supply supply sg13_hv_pmos w=3u l=0.45u ng=1
XMP_24 drain_p gate_p supply supply sg13_hv_pmos w=4u l=0.45u ng=1
XMP_25 drain_p gate_p supply supply sg13_hv_pmos w=1u l=0.45u ng=1
XMP_26 drain_p gate_p supply supply sg13_hv_pmos w=2u l=0.45u ng=1
XMP_27 drain_p gate_p supply supply sg13_hv_pmos w=3u l=0.45u ng=1
XMP_28 drain_p gate_p supply supply sg13_hv_pmos w=4u l=0.45u ng=1
XMP_29 drain_p gate_p supply supply sg13_hv_pmos w=1u l=0.45u ng=1
XMP_30 drain_p gate_p supply supply sg13_hv_pmos w=2u l=0.45u ng=1
XMP_31 drain_p gate_p supply supply sg13_hv_pmos w=3u l=0.45u ng=1
XMP_32 drain_p gate_p supply supply sg13_hv_pmos w=4u l=0.45u ng=1
XMP_33 drain_p gate_p supply supply sg13_hv_pmos w=1u l=0.45u ng=1
XMP_34 drain_p gate_p supply supply sg13_hv_pmos w=2u l=0.45u ng=1
XMP_35 drain_p gate_p supply supply sg13_hv_pmos w=3u l=0.45u ng=1
XMP_36 drain_p gate_p supply supply sg13_hv_pmos w=4u l=0.45u ng=1
XMP_37 drain_p gate_p supply supply sg13_hv_pmos w=1u l=0.45u ng=1
XMP_38 drain_p gate_p supply supply sg13_hv_pmos w=2u l=0.45u ng=1
XMP_39 drain_p gate_p supply supply sg13_hv_pmos w=3u l=0.45u ng=1
XMP_40 drain_p gate_p supply supply sg13_hv_pmos w=4u l=0.45u ng=1
XMP_41 drain_p gate_p supply supply sg13_hv_pmos w=1u l=0.45u ng=1
XMP_42 drain_p gate_p supply supply sg13_hv_pmos w=2u l=0.45u ng=1
XMP_43 drain_p gate_p supply supply sg13_hv_pmos w=3u l=0.45u ng=1
XMP_44 drain_p gate_p supply supply sg13_hv_pmos w=4u l=0.45u ng=1
XMP_45 drain_p gate_p supply supply sg13_hv_pmos w=1u l=0.45u ng=1
XMP_46 drain_p gate_p supply supply sg13_hv_pmos w=2u l=0.45u ng=1
XMP_47 drain_p gate_p supply supply sg13_hv_pmos w=3u l=0.45u ng=1
XMP_48 drain_p gate_p supply supply sg13_hv_pmos w=4u l=0.45u ng=1
XMP_49 drain_p gate_p supply supply sg13_hv_pmos w=1u l=0.45u ng=1
XMP_50 drain_p gate_p supply supply sg13_hv_pmos w=2u l=0.45u ng=1
XMP_51 drain_p gate_p supply supply sg13_hv_pmos w=3u l=0.45u ng=1
XMP_52 drain_p gate_p supply supply sg13_hv_pmos w=4u l=0.45u ng=1
XMP_53 drain_p gate_p supply supply sg13_hv_pmos w=1u l=0.45u ng=1
XMP_54 drain_p gate_p supply supply sg13_hv_pmos w=2u l=0.45u ng=1
XMP_55 drain_p gate_p supply supply sg13_hv_pmos w=3u l=0.45u ng=1
XMP_56 drain_p gate_p supply supply sg13_hv_pmos w=4u l=0.45u ng=1
XMP_57 drain_p gate_p supply supply sg13_hv_pmos w=1u l=0.45u ng=1
XMP_58 drain_p gate_p supply supply sg13_hv_pmos w=2u l=0.45u ng=1
XMP_59 drain_p gate_p supply supply sg13_hv_pmos w=3u l=0.45u ng=1
XMP_60 drain_p gate_p supply supply sg13_hv_pmos w=4u l=0.45u ng=1
Vdrain_p drain_p vss 0
.ends standin_output
