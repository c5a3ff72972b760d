* EN bumps to 0.3 V at 0.5 ms on leakage, then ramps 0 to 1 V from 1 to 2 ms

vstore store 0 1
ven en 0 pwl(0 0 0.4m 0 0.5m 0.3 0.6m 0 1m 0 2m 1 5m 1)

.include benches/parts/edge_meas.spice

.tran 1u 5m
.end
