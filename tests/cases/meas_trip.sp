* EN trips at 0.9 V up and 0.78 V down on a 40 ms STORE ramp

vstore store 0 pwl(0 0 20m 1.2 40m 0)

* bumps at 0.3 V and 0.6 V of STORE count, the one at 0.84 V and the late
* one on the way down must not
.param bump_first=0.05 bump_second=0.12
ven en 0 pwl(0 0 4.9m 0 5m {bump_first} 5.1m 0 9.9m 0 10m {bump_second} 10.1m 0
+ 13.9m 0 14m 0.3 14.1m 0 15m 0 15.01m 1.0 27m 1.0 27.01m 0
+ 34.9m 0 35m 0.15 35.1m 0)

.include benches/parts/trip_meas.spice

.tran 10u 40m 0 10u
.end
