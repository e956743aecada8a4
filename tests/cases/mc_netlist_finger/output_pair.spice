* output_pair: a cut of the built netlist with one instance per finger
.subckt output_pair vout gate_n gate_p vdd vss
XMN_1 vout gate_n vss vss sg13_hv_nmos w=10u l=0.45u ng=1
XMN_2 vout gate_n vss vss sg13_hv_nmos w=10u l=0.45u ng=1
XMP_1 vout gate_p vdd vdd sg13_hv_pmos w=10u l=0.4u ng=1
XMP_2 vout gate_p vdd vdd sg13_hv_pmos w=10u l=0.4u ng=1
XMP_3 vout gate_p vdd vdd sg13_hv_pmos w=10u l=0.4u ng=1
.ends output_pair
