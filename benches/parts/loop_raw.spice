* SEC and gate waveforms for tools/loop_deaths.py, STORE and EN for the datasheet

.control
run
write loop.raw v(sec) v(xkk.g) v(store) v(en)
quit
.endc
