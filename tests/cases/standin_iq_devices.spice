* kit devices at the paths the iq bench probes, each on supplies of its own
.subckt standin_lead_n vss
Vsupply supply vss 2
Vgate gate vss 1.1
XMC1 drain gate vss vss sg13_hv_nmos w=6u l=1u ng=3
Vdrain supply drain 0
.ends standin_lead_n

.subckt standin_lead_p vss
Vsupply supply vss 2
Vgate gate supply -1.5
XMC2 drain gate supply supply sg13_hv_pmos w=12u l=1u ng=3
Vdrain drain vss 0
.ends standin_lead_p

.subckt standin_output vss
Vsupply supply vss 2
Vgate_n gate_n vss 0.9
XMN drain_n gate_n vss vss sg13_hv_nmos w=20u l=0.45u ng=2
Vdrain_n supply drain_n 0
Vgate_p gate_p supply -1.3
XMP drain_p gate_p supply supply sg13_hv_pmos w=40u l=0.45u ng=4
Vdrain_p drain_p vss 0
.ends standin_output
