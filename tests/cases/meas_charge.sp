* STORE ramp through 0.5 V at 2 ms, two humps

.param hump_first=1.3 hump_second=1.2
vstore store 0 pwl(0 0 1m 0 3m 1.0 5m {hump_first} 6m 1.0 7m {hump_second} 8m 1.0)

.include benches/parts/charge_meas.spice

.tran 1u 8m
.end
