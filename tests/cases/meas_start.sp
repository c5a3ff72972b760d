* SEC bursts of known amplitude early and late

* 20 kHz on SEC, 3 V between the two windows
.param early_amp=0.4 late_amp=1.0
venvelope envelope 0 pwl(0 {early_amp} 1.9m {early_amp} 2m 3 6m 3 6.1m {late_amp} 8m {late_amp})
bsec sec 0 v = v(envelope)*sin(2*3.14159265*20k*time)

vstore store 0 pwl(0 0 3m 0.35 8m 0.3)

.include benches/parts/start_meas.spice

.tran 0.2u 8m 0 0.2u
.end
