* doubler_q: charge into STORE per cycle over SEC swing and STORE level

.param vpp=2 vst=0.6 fsec=110k

* SEC from a sine through 10 ohm, STORE held through 10 ohm
vsec drv 0 sin(0 {vpp/2} {fsec})
rsec drv sec 10
xdbl sec p store 0 kk_doubler

* D2's well PNP, which the drawn doubler does not hold
xq2 0 store p sky130_fd_pr__pnp_05v5_W3p40L3p40 m=22
vhold hold 0 dc {vst}
rhold store hold 10

.control
set num_threads=1
save i(vhold)

* SEC peak to peak and STORE in tenths of a volt.
* Each point runs 40 cycles and averages the last 10, once the pump has settled.
foreach a 20 30 35 40
  foreach s 06 09 12
    alterparam vpp = {$a}/10
    alterparam vst = {$s}/10
    reset
    tran 20n 363.64u 0 20n
    meas tran q_a{$a}_s{$s} integ i(vhold) from=272.73u to=363.64u
    let q_a{$a}_s{$s}_pc = q_a{$a}_s{$s}/10*1e12
    print q_a{$a}_s{$s}_pc
  end
end

* reverse leakage from STORE at 1.75 V with SEC quiet
alterparam vpp = 0
alterparam vst = 1.75
reset
tran 100n 100u 0 100n
meas tran qleak integ i(vhold) from=50u to=100u
let leak_na = -qleak/50u*1e9
print leak_na
.endc
.end
