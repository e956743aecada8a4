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

[load]
resistance_ohm = 50.0
capacitance_pf = 15.0

# spec corners carry every figure; ss_cold holds the input headroom and the
# overdrive of the compensation devices
[[corner]]
name = "tt"
mos = "mos_tt"
vdd_v = 3.3
temp_c = 27.0
resistor = "typ"
capacitor = "typ"
role = "spec"

[[corner]]
name = "ss"
mos = "mos_ss"
vdd_v = 3.0
temp_c = 85.0
resistor = "wcs"
capacitor = "wcs"
role = "spec"

[[corner]]
name = "ff"
mos = "mos_ff"
vdd_v = 3.6
temp_c = -40.0
resistor = "bcs"
capacitor = "bcs"
role = "spec"

[[corner]]
name = "ss_cold"
mos = "mos_ss"
vdd_v = 3.0
temp_c = -40.0
resistor = "wcs"
capacitor = "wcs"
role = "headroom"

# ibias is I_IN of equation 2.36; the EP tail carries n times ibias
[bias]
ibias_ua = [5.6, 7.5, 9.4]
nominal_ua = 7.5
n = 50
en_tail_ratio = 0.5

# lengths and inversion levels of the error amplifiers at tt
[amplifier]
input_length_um = 1.0
mirror_length_um = 1.0
ep_mirror_length_um = 1.0
source_length_um = 2.0
cascode_length_um = 1.0
compensation_length_um = 1.0
bias_cascode_length_um = 2.0
input_gm_id = 22.0
source_gm_id = 12.0
cascode_gm_id = 8.0
mirror_gm_id = 8.0
ep_mirror_gm_id = 5.0
reference_ratio = 20
gain_db = 30.0
gain_resistor_width_um = 1.0
degeneration = 0.8

# finger widths that the sizer may give each device group, each swept in the tables as a one-finger
# instance; a group takes the widest finger that needs at most `tolerance` more width than the best
# one and leaves its narrowest device `least` fingers, or `least_trimmed` for the lead devices, the
# control sources and the bias network, which are trimmed by whole fingers
[fingers]
widths_um = [2.0, 5.0, 10.0, 25.0, 50.0]
least = 4
least_trimmed = 16
tolerance = 0.1

# crossover bands hold at vin = vmid; phase margins at vmid and at the loaded peak
[targets]
alone_crossover_mhz = [40.0, 70.0]
both_crossover_mhz = [80.0, 122.0]
phase_margin_deg = 60.0
loop_n_allowance_deg = 0.0
loop_p_allowance_deg = 0.0
bandwidth_mhz = 100.0
loaded_peak_v = 0.5
output_current_ma = 1.2
iq_max_ma = 4.5
# least output quiescent current for THD below -33 dB; an estimate until the thd bench sweeps it
output_current_min_ma = 0.5
samples = 30
sample_sigma = 2.5
headroom_v = 0.9
compensation_overdrive_v = 0.4
