* EN's first rise, STORE at 15 ms and EN's least margin once the load is on

.include benches/parts/enable_meas.spice

.meas tran t_enable when v(margin)=0 rise=1
.meas tran t_enable_ms param='t_enable*1e3'
.meas tran store_end_v find v(store) at=15m
.meas tran margin_least_v min v(margin) from={tload} to=15m
