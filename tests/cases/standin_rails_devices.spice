* kit devices at the paths the rails bench probes, on a supply of their own
* The currents of MN and MP are forced through each diode-connected device, 1 mA for each volt
* on mn_ma and mp_ma.
.subckt standin_rails_output vss mn_ma mp_ma
Vsupply supply vss 2
Bforce_n supply drain_n i = 1m * v(mn_ma, vss)
XMN drain_n drain_n vss vss sg13_hv_nmos w=200u l=0.45u ng=20
Bforce_p drain_p vss i = 1m * v(mp_ma, vss)
XMP drain_p drain_p supply supply sg13_hv_pmos w=600u l=0.4u ng=60
.ends standin_rails_output
