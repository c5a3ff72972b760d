* reference current at 10 ms and the STORE level where it last rises through half

* The start-up kick can drive the copy far above its final current and then let it
* drop, so the start level is the last rising crossing of half the final current.
.control
run
meas tran iref_a find i(vcopy) at=10m
let iref_na = iref_a*1e9
print iref_na
let half = iref_a/2
meas tran v_start_v find v(store) when i(vcopy)=$&half rise=last
.endc
