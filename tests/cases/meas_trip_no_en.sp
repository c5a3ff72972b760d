* STORE ramp with no EN node

vstore store 0 pwl(0 0 20m 1.2 40m 0)

.include benches/parts/trip_meas.spice

.tran 10u 40m 0 10u
.end
