* STORE ramp with no SEC node

vstore store 0 pwl(0 0 3m 0.35 8m 0.3)

.include benches/parts/start_meas.spice

.tran 1u 8m
.end
