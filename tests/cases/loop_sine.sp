* loop_deaths case: a 110 kHz sine that grows to 2 V peak to peak and dies once

venv env 0 pwl(0 0.05 1m 2 2m 2 2.2m 0.01 4m 0.01)
bsec sec 0 v = 0.5*v(env)*sin(2*pi*110k*time)
rsec sec 0 1k

.tran 0.5u 4m 0 0.5u
.control
set num_threads=1
run
set filetype=ascii
write loop_ascii.raw v(sec)
set filetype=binary
write loop_binary.raw v(sec)
quit
.endc
.end
