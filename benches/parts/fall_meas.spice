* STORE when EN is released, on two falls that start at 4 ms

* EN counts as asserted above both 0.2 V and half of STORE, as in enable_meas
bmargin margin 0 v = v(en) - max(0.2, 0.5*v(store))
bmargin_fast margin_fast 0 v = v(en_fast) - max(0.2, 0.5*v(store_fast))

* The release counts only if EN was up before the fall, else it reads 0 V.
.meas tran en_up_slow find v(margin) at=3.99m
.meas tran release_slow find v(store) when v(margin)=0 fall=1 td=3.99m
.meas tran store_at_release_v param='en_up_slow > 0 ? release_slow : 0'

* The fast fall is recorded alone, so that a missing release there voids nothing.
.meas tran en_up_fast find v(margin_fast) at=3.99m
.meas tran store_at_release_10v_v find v(store_fast) when v(margin_fast)=0 fall=1 td=3.99m
