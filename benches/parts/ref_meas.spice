* reference current at 10 ms and the STORE level where it reaches half

.control
run
meas tran iref_a find i(vcopy) at=10m
let iref_na = iref_a*1e9
print iref_na
let half = iref_a/2
meas tran v_start_v find v(store) when i(vcopy)=$&half rise=1
.endc
