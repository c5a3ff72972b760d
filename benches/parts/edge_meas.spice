* EN's rising edge, from 0.2 V to 90 % of STORE

* A CMOS EN can follow STORE a little on leakage before the trip, so the edge
* starts at EN's last rise through 0.2 V.
bedge90 edge90 0 v = v(en) - max(0.2, 0.9*v(store))

.meas tran en_t20 when v(en)=0.2 rise=last
.meas tran en_t90 when v(edge90)=0 rise=1
* An EN that passes 0.2 V again after its last full edge has no edge to time,
* so it reads 1e9 us and fails any bound on the edge.
.meas tran en_rise_us param='en_t90 > en_t20 ? (en_t90-en_t20)*1e6 : 1e9'
