* EN's rising edge, from 0.2 V to 90 % of STORE

bedge90 edge90 0 v = v(en) - max(0.2, 0.9*v(store))

.meas tran en_t20 when v(en)=0.2 rise=1
.meas tran en_t90 when v(edge90)=0 rise=1
.meas tran en_rise_us param='(en_t90-en_t20)*1e6'
