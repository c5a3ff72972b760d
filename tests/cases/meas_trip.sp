* EN trips at 0.9 V up and 0.78 V down on the slow-window STORE ramp

vstore store 0 pwl(0 0 10m 0.75 70m 1.05 130m 0.75 135m 0)

* bumps at 0.3 V and 0.6 V of STORE count, the one at 0.84 V and the late
* one on the way down must not
.param bump_first=0.05 bump_second=0.12
ven en 0 pwl(0 0 3.9m 0 4m {bump_first} 4.1m 0 7.9m 0 8m {bump_second} 8.1m 0
+ 27.9m 0 28m 0.3 28.1m 0 40m 0 40.01m 1.0 124m 1.0 124.01m 0
+ 131.9m 0 132m 0.15 132.1m 0)

.include benches/parts/trip_meas.spice

.tran 10u 135m 0 10u
.end
