* pt_ring: ring-down, frequency and coupling sign of each PT mode

.include benches/parts/pt_rosen.spice

* Every PT is excited by a 10 mV burst of 20 whole cycles near one mode. The
* second source cancels the first after the burst, so PRI then rings down held
* at 0 V through 1 mohm, which adds 0.5 % to R_M of mode 1 and 0.1 % to mode 2.
*
* xpt1 and xpt2 ring with SEC shorted through 1 ohm. The two motional branches
* are then independent, so each envelope decays with 2 L_M / R_M, and the
* short-circuit current at SEC gives the coupling sign.
* xpt3 and xpt4 ring with 17 pF on SEC, as in the loop. Their frequencies are
* the loaded ones, and the other branch now shunts SEC, which shortens the
* decay of mode 1 in particular.
.param f1s=52.09k f2s=101.21k f1l=55.2k f2l=106.2k

vb1a a1 0 sin(0 10m {f1s})
vb1b a1 b1 sin(0 10m {f1s} {20/f1s})
rsrc1 b1 pri1 1m
xpt1 pri1 sec1 0 pt_rosen
rsec1 sec1 0 1

vb2a a2 0 sin(0 10m {f2s})
vb2b a2 b2 sin(0 10m {f2s} {20/f2s})
rsrc2 b2 pri2 1m
xpt2 pri2 sec2 0 pt_rosen
rsec2 sec2 0 1

vb3a a3 0 sin(0 10m {f1l})
vb3b a3 b3 sin(0 10m {f1l} {20/f1l})
rsrc3 b3 pri3 1m
xpt3 pri3 sec3 0 pt_rosen
cload3 sec3 0 17p

vb4a a4 0 sin(0 10m {f2l})
vb4b a4 b4 sin(0 10m {f2l} {20/f2l})
rsrc4 b4 pri4 1m
xpt4 pri4 sec4 0 pt_rosen
cload4 sec4 0 17p

.control
set num_threads=1
save v(sec1) v(sec2) i(vb1a) i(vb2a)
+ i(v.xpt1.vsense1) i(v.xpt2.vsense2) i(v.xpt3.vsense1) i(v.xpt4.vsense2)
tran 20n 5.2m 0 20n

let im1 = i(v.xpt1.vsense1)
let im2 = i(v.xpt2.vsense2)
let im3 = i(v.xpt3.vsense1)
let im4 = i(v.xpt4.vsense2)

* envelope peaks, mode 1 once mode 2 has died away
meas tran pk1a max im1 from=2.0m to=2.03m
meas tran pk1b max im1 from=5.0m to=5.03m
let tau_mode1_ms = 3.0/ln(pk1a/pk1b)
print tau_mode1_ms

meas tran pk2a max im2 from=0.25m to=0.265m
meas tran pk2b max im2 from=0.55m to=0.565m
let tau_mode2_ms = 0.3/ln(pk2a/pk2b)
print tau_mode2_ms

* coupling sign, current out of SEC against current into PRI
let isec1 = v(sec1)/1
let isec2 = v(sec2)/1
let corr1 = -i(vb1a)*isec1
let corr2 = -i(vb2a)*isec2
meas tran c1 integ corr1 from=2.0m to=3.0m
meas tran c2 integ corr2 from=0.25m to=0.35m
let sign_mode1 = c1/abs(c1)
let sign_mode2 = c2/abs(c2)
print sign_mode1 sign_mode2

* loaded frequency over whole cycles, and loaded decay
meas tran t3a when im3=0 rise=1 td=2.0m
meas tran t3b when im3=0 rise=51 td=2.0m
let f_mode1_khz = 50/(t3b-t3a)/1k
print f_mode1_khz

meas tran t4a when im4=0 rise=1 td=0.25m
meas tran t4b when im4=0 rise=21 td=0.25m
let f_mode2_khz = 20/(t4b-t4a)/1k
print f_mode2_khz

meas tran pk3a max im3 from=2.0m to=2.03m
meas tran pk3b max im3 from=5.0m to=5.03m
let tau_mode1_loaded_ms = 3.0/ln(pk3a/pk3b)
print tau_mode1_loaded_ms

meas tran pk4a max im4 from=0.25m to=0.265m
meas tran pk4b max im4 from=0.55m to=0.565m
let tau_mode2_loaded_ms = 0.3/ln(pk4a/pk4b)
print tau_mode2_loaded_ms
.endc
.end
