* error_amp_n: a cut of the built netlist with one instance per device
.subckt error_amp_n vdd vss vin fb out ref vbias vout
XM1 n2 vin tail_a tail_a sg13_hv_pmos w=6u l=0.5u ng=3
XM2 n1 fb tail_b tail_b sg13_hv_pmos w=6u l=0.5u ng=3
XRD1 tail_a tail_b vss rppd w=1u l=3.46u
XMC1 lead vdd out vss sg13_hv_nmos w=2u l=1u ng=1
XCC1 lead vout cap_cmim w=23.945u l=23.945u
.ends error_amp_n
