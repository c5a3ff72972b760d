* EN released at known levels of two STORE falls from 1.2 V at 4 ms

.param drop_slow=4.35m drop_fast=4.02m
vstore store 0 pwl(0 0 2m 1.2 4m 1.2 4.9m 0.3 6m 0.3)
ven en 0 pwl(0 0 1.5m 0 1.501m 0.75 2m 1.2 4m 1.2 {drop_slow} {1.2 - (drop_slow - 4m)*1k} {drop_slow + 1n} 0 6m 0)
vstore_fast store_fast 0 pwl(0 0 2m 1.2 4m 1.2 4.09m 0.3 6m 0.3)
ven_fast en_fast 0 pwl(0 0 1.5m 0 1.501m 0.75 2m 1.2 4m 1.2 {drop_fast} {1.2 - (drop_fast - 4m)*10k} {drop_fast + 1n} 0 6m 0)

.include benches/parts/fall_meas.spice

.tran 1u 6m 0 1u
.end
