* EN up only after the fall has begun, and the fast copy never released

vstore store 0 pwl(0 0 2m 1.2 4m 1.2 4.9m 0.3 6m 0.3)
ven en 0 pwl(0 0 4.1m 0 4.101m 1.1 4.3m 0.9 4.301m 0 6m 0)
vstore_fast store_fast 0 pwl(0 0 2m 1.2 4m 1.2 4.09m 0.3 6m 0.3)
ven_fast en_fast 0 pwl(0 0 1.5m 0 1.501m 0.75 2m 1.2 4m 1.2 4.09m 0.3 6m 0.3)

.include benches/parts/fall_meas.spice

.tran 1u 6m 0 1u
.end
