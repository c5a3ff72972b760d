* pri_noise: thermal noise at PRI of the generator, R_feed and the switch at rest

* generator, 10 ohm, at 0 V as at the start of a ramp
vteg teg 0 dc 0 ac 1
rteg teg vin 10

* switch with its gate bias, SEC on the PT's output capacitance
xsw vin pri g 0 kk_switch
xgb sec g 0 kk_gatebias
csec sec 0 17.35p

* densities at the two PT modes, at PRI and referred to the generator
.control
noise v(pri) vteg lin 2 58.8k 110.4k
setplot noise1
let pri_noise_58k_nv = onoise_spectrum[0]*1e9
let pri_noise_110k_nv = onoise_spectrum[1]*1e9
let teg_noise_58k_nv = inoise_spectrum[0]*1e9
let teg_noise_110k_nv = inoise_spectrum[1]*1e9
print pri_noise_58k_nv pri_noise_110k_nv teg_noise_58k_nv teg_noise_110k_nv
quit
.endc
.end
