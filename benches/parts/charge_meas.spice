* STORE charge time and peak

.meas tran t_store_0v5 when v(store)=0.5 rise=1
.meas tran t_store_0v5_ms param='t_store_0v5*1e3'
.meas tran store_peak_v max v(store)
