* switch_dc: native switch on-resistance and transconductance

xsw vin pri g 0 kk_switch
vd pri 0 dc 0.05
vin vin 0 dc 0.05
vg g 0 dc 0

.control
dc vg -0.6 0.6 0.01
let id = -i(vd)
let ron = 0.05/id
let gm = deriv(id)
meas dc ron_0 find ron at=0
meas dc ron_p04 find ron at=0.4
meas dc gm_0 find gm at=0
meas dc vg_off when id=1e-6
.endc
.end
