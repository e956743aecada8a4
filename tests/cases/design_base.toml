# line driver on IHP SG13G2, read by argyle-sizer

name = "line_driver"
kit = "ihp-sg13g2"

[output_pair]
cell = "output_pair"
peak_current_ma = 10.0
current_margin = 1.5
line_layers = ["Metal2", "Metal3"]

[output_pair.nmos]
name = "MN"
model = "sg13_hv_nmos"
length_um = 0.45
width_um = 200.0
fingers = 20
dummies = 1
guard_ring = "ptap"

[output_pair.pmos]
name = "MP"
model = "sg13_hv_pmos"
length_um = 0.40
width_um = 600.0
fingers = 60
dummies = 1
guard_ring = "ntap"

# SG13G2 Process Specification, section 2.15 (11 years at 105 C)
[current_density]
metal1_ma_per_um = 1.0
metal1_narrow_ma = 0.36
metal1_narrow_um = 0.36
metal_ma_per_um = 2.0
metal_narrow_ma = 0.6
metal_narrow_um = 0.3
contact_ma = 0.3
via_ma = 0.4
