* gm of MN at rest (1.2 mA, vout at vmid) and at the loaded peak (10 mA, vout at vmid - 0.5 V)
* MN is 20 equal one-finger instances of 10 um, so one finger carries a twentieth of the current
.lib cornerMOShv.lib mos_tt
.param width=10u length=0.45u
vg g 0 1.0
vd d 0 1.65
xmn d g 0 0 sg13_hv_nmos w={width} l={length} ng=1
.temp 27
.control
dc vg 0.4 2.0 1m
let id = -i(vd) * 20
let gm = deriv(id)
meas dc vgs_rest when id=1.2m
meas dc gm_rest find gm when id=1.2m
alter vd dc = 1.15
dc vg 0.4 2.5 1m
let id = -i(vd) * 20
let gm = deriv(id)
meas dc vgs_peak when id=10m
meas dc gm_peak find gm when id=10m
.endc
.end
