* 1.0 V STORE supply with 10 nA then 30 nA in the last millisecond

vsrc store 0 1.0
iload store 0 pwl(0 1u 8.99m 1u 9m 10n 9.5m 10n 9.501m 30n 12m 30n)
ven en 0 pwl(0 0 12m 1.2)

.include benches/parts/iq_meas.spice

.tran 1u 12m
.end
