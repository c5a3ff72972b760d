* model doubler: charge into STORE and energy from SEC a cycle, against SEC swing and STORE

* SEC amplitude ramped 0 to amax over tramp, at the mode's frequency
.param freq=114.1k amax=2.6 tramp=2m
vamp amp 0 pwl(0 0 {tramp} {amax})
bsec drive 0 v = v(amp)*sin(6.283185307*freq*time)

* one doubler a STORE level, each with D2's well PNP, which the drawn doubler
* does not hold, and STORE held by a source that reads its charge
.subckt doubler drive store vss
vsec drive sec 0
xdbl sec p store vss kk_doubler
xq2 vss store p sky130_fd_pr__pnp_05v5_W3p40L3p40 m=22
.ends

vst0 st0 0 dc 0
xd0 drive st0 0 doubler
vst1 st1 0 dc 0.15
xd1 drive st1 0 doubler
vst2 st2 0 dc 0.3
xd2 drive st2 0 doubler
vst3 st3 0 dc 0.45
xd3 drive st3 0 doubler
vst4 st4 0 dc 0.6
xd4 drive st4 0 doubler
vst5 st5 0 dc 0.75
xd5 drive st5 0 doubler
vst6 st6 0 dc 0.9
xd6 drive st6 0 doubler
vst7 st7 0 dc 1.05
xd7 drive st7 0 doubler
vst8 st8 0 dc 1.2
xd8 drive st8 0 doubler

.tran 0.1u {tramp} 0 87n

.control
set num_threads=1
save v(drive) i(vst0) i(v.xd0.vsec) i(vst1) i(v.xd1.vsec) i(vst2) i(v.xd2.vsec) i(vst3) i(v.xd3.vsec) i(vst4) i(v.xd4.vsec) i(vst5) i(v.xd5.vsec) i(vst6) i(v.xd6.vsec) i(vst7) i(v.xd7.vsec) i(vst8) i(v.xd8.vsec)
run
write doubler.raw v(drive) i(vst0) i(v.xd0.vsec) i(vst1) i(v.xd1.vsec) i(vst2) i(v.xd2.vsec) i(vst3) i(v.xd3.vsec) i(vst4) i(v.xd4.vsec) i(vst5) i(v.xd5.vsec) i(vst6) i(v.xd6.vsec) i(vst7) i(v.xd7.vsec) i(vst8) i(v.xd8.vsec)
.endc
.end
