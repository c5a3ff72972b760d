* EN ramps 0 to 1 V over 1 ms against a 1 V STORE, then falls

vstore store 0 1
ven en 0 pwl(0 0 1m 0 2m 1 5m 1 6m 0 8m 0)

.include benches/parts/edge_meas.spice

.tran 1u 8m
.end
