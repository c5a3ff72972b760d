* EN ramps 0 to 1 V from 1 to 2 ms, falls at 3 ms and bumps to 0.3 V at 4 ms

vstore store 0 1
ven en 0 pwl(0 0 1m 0 2m 1 3m 1 3.1m 0 3.9m 0 4m 0.3 4.1m 0 5m 0)

.include benches/parts/edge_meas.spice

.tran 1u 5m
.end
