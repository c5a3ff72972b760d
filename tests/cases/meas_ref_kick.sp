* copy current kicked to 20 nA at 2.5 ms, back to 0.5 nA, then up to 4 nA at 6 ms

vstore store 0 pwl(0 0 5m 1.0)
vcopy copy 0 0.35
icopy 0 copy pwl(0 0 2m 0 2.5m 20n 3m 0.5n 6m 4n 10m 4n)

.tran 1u 10m

.include benches/parts/ref_meas.spice
.end
