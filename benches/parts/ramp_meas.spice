* enable time on a slow ramp, and SEC and gate waveforms for tools/loop_deaths.py

.include benches/parts/enable_meas.spice

* Stop 2 ms after EN is first asserted, so that a death right after enable is
* still seen, or at the end of the .tran line.
.control
stop when v(margin) > 0
run
let t_end = time[length(time) - 1]
if t_end < 59.9m
  delete all
  let t_stop = t_end + 2m
  stop when time > $&t_stop
  resume
end
meas tran t_enable when v(margin)=0 rise=1
let t_enable_ms = t_enable*1e3
print t_enable_ms
write loop.raw v(sec) v(xkk.g)
quit
.endc
