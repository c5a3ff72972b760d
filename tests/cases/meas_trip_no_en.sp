* STORE ramp with no EN node

vstore store 0 pwl(0 0 10m 0.75 70m 1.05 130m 0.75 135m 0)

.include benches/parts/trip_meas.spice

.tran 10u 135m 0 10u
.end
