* STORE to 1.3 V, EN up at 3 ms, a dip of EN to 0.5 V at 10 ms, STORE 1.2 V at 15 ms

.param tload=3.2m dip=0.5
vstore store 0 pwl(0 0 3m 0.9 6m 1.3 12m 1.3 15m 1.2)
ven en 0 pwl(0 0 2.99m 0 3.01m 0.9 6m 1.3 9.9m 1.3 10m {dip} 10.1m 1.3 12m 1.3 15m 1.2)

.include benches/parts/surplus_meas.spice

.tran 1u 15m
.end
