* STORE to 1.3 V and EN never up

.param tload=3.2m
vstore store 0 pwl(0 0 3m 0.9 6m 1.3 15m 1.3)
ven en 0 0

.include benches/parts/surplus_meas.spice

.tran 1u 15m
.end
