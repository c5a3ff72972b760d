* STORE that never reaches 0.5 V

vstore store 0 pwl(0 0 4m 0.4 8m 0.4)

.include benches/parts/charge_meas.spice

.tran 1u 8m
.end
