* EN held at 0.45 V, below half of a 1.2 V STORE

vstore store 0 pwl(0 0 4m 1.2 8m 1.2)
ven en 0 pwl(0 0 4m 0 5m 0.45 8m 0.45)

.include tests/cases/meas_top_stub.spice
.include benches/parts/drive_meas.spice

.tran 1u 8m
.end
