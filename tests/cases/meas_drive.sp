* STORE, EN, feed and gate waveforms of a known start-up

* STORE through 0.9 V at 4 ms, then 0.1 V/ms up to 1.5 V at 8 ms
vstore store 0 pwl(0 0 1m 0 5m 1.2 8m 1.5)

* EN 1 V/ms from 6 ms, above half of STORE from 6.684 ms
ven en 0 pwl(0 0 6m 0 8m 2.0)

* PT drive from 7 ms, 25 % at 0.6 V and 3 mA, 55 % at -0.2 V and -1 mA,
* 20 % at 5 mV and -1 mA
vpri pri 0 pwl(0 0 7m 0 7.001m 0.6 7.25m 0.6 7.251m -0.2 7.8m -0.2 7.801m 5m 8m 5m)
vpt pri prib 0
ipt prib 0 pwl(0 0 7m 0 7.001m 3m 7.25m 3m 7.251m -1m 8m -1m)

* The generator feeds the PT plus iswitch, so the switch carries iswitch.
* Off is below 1 mS. The switch is on until 7 ms, off from 7.3 to 7.8 ms
* (60 and 160 uA at 0.2 V), and on again from 7.8 ms (60 uA at 5 mV), so
* off for 50 % of the last millisecond.
.param vstep=0.15
vteg teg 0 0
ifeed teg 0 pwl(0 0 7m 0 7.001m 3m 7.25m 3m 7.251m -1m 8m -1m)
iswitch teg 0 pwl(0 2m 7m 2m 7.001m -1m 7.3m -1m 7.301m 60u 7.5m 60u 7.501m 160u
+ 7.8m 160u 7.801m -60u 8m -60u)

* gate at 1 V until 7 ms, then a sine on -0.12 V
xkk kkstub
.subckt kkstub
bg g 0 v = time < 7m ? 1 : -0.12 + 0.5*sin(2*3.14159265*10k*(time - 7m))
.ends

.include benches/parts/drive_meas.spice

.tran 1u 8m 0 1u
.end
