* STORE supply current and EN at 10 ms

.meas tran istore avg i(vsrc) from=9m to=10m
.meas tran iq_na param='-istore*1e9'
.meas tran en_v find v(en) at=10m
