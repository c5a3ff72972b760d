* EN above half of a 0.2 V STORE but below 0.2 V until 4 ms

vstore store 0 0.2
ven en 0 pwl(0 0 1m 0 1.1m 0.15 4m 0.15 5m 0.35 8m 0.35)

.include tests/cases/meas_top_stub.spice
.include benches/parts/drive_meas.spice

.tran 1u 8m
.end
