* copy current up to 5 nA at 6 ms, settled at 4 nA, on a 0.2 V/ms STORE ramp

vstore store 0 pwl(0 0 5m 1.0)
vcopy copy 0 0.35
icopy 0 copy pwl(0 0 2m 0 6m 5n 8m 4n)

.tran 1u 10m

.include benches/parts/ref_meas.spice
.end
