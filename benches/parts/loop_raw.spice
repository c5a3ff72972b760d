* SEC and gate waveforms for tools/loop_deaths.py

.control
run
write loop.raw v(sec) v(xkk.g)
quit
.endc
