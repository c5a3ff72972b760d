* switch_dc: native switch on-resistance and transconductance, feed resistance

* switch alone, 50 mV across, R_feed with no voltage across it
xsw vin pri g 0 kk_switch
vd pri 0 dc 0.05
vin vin 0 dc 0.05
vg g 0 dc 0

* R_feed alone, the switch with no voltage across it
xfeed vinr prir gr 0 kk_switch
vinr vinr 0 dc 0.05
vprir prir 0 dc 0
vgr gr 0 dc 0

.control
set num_threads=1
dc vg -0.6 0.6 0.01
let id = -i(vd)
let ron = 0.05/id
let gm = deriv(id)
let rfeed = -0.05/i(vinr)
meas dc ron_0 find ron at=0
meas dc ron_p04 find ron at=0.4
meas dc gm_0 find gm at=0
meas dc vg_off when id=1e-6
meas dc rfeed_ohm find rfeed at=0
.endc
.end
