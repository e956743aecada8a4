* output_pair: a cut of the built netlist with one instance per device
.subckt output_pair vout gate_n gate_p vdd vss
XMN vout gate_n vss vss sg13_hv_nmos w=20u l=0.45u ng=2
XMP vout gate_p vdd vdd sg13_hv_pmos w=30u l=0.4u ng=3
.ends output_pair
