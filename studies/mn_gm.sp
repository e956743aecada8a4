* gm of MN at rest (1.2 mA, vout at vmid) and at the loaded peak (10 mA, vout at vmid - 0.5 V)
.lib cornerMOShv.lib mos_tt
.param width=200u length=0.45u fingers=20
vg g 0 1.0
vd d 0 1.65
xmn d g 0 0 sg13_hv_nmos w={width} l={length} ng={fingers}
.temp 27
.control
dc vg 0.4 2.0 1m
let id = -i(vd)
let gm = deriv(id)
meas dc vgs_rest when id=1.2m
meas dc gm_rest find gm when id=1.2m
alter vd dc = 1.15
dc vg 0.4 2.5 1m
let id = -i(vd)
let gm = deriv(id)
meas dc vgs_peak when id=10m
meas dc gm_peak find gm when id=10m
.endc
.end
