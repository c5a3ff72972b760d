* EN stops at 80 % of STORE

vstore store 0 1
ven en 0 pwl(0 0 1m 0 2m 0.8 8m 0.8)

.include benches/parts/edge_meas.spice

.tran 1u 8m
.end
