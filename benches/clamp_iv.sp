* clamp_iv: clamp current against STORE, and STORE against charging current

* voltage drive through 100 ohm
vdrive drive 0 dc 0
rdrive drive store 100
xclampv store 0 kk_clamp

* current drive into the board load
istore 0 storei dc 0
cstore storei 0 10n
rstore storei 0 20meg
xclampi storei 0 kk_clamp

.control
set num_threads=1

dc vdrive 0 1.8 5m
let iclamp = -i(vdrive)*1e6
meas dc i_1v0_ua find iclamp when v(store)=1.0
meas dc i_1v2_ua find iclamp when v(store)=1.2
meas dc i_1v5_ua find iclamp when v(store)=1.5
meas dc i_1v7_ua find iclamp when v(store)=1.7

dc istore 0 20u 50n
meas dc store_1ua_v find v(storei) at=1u
meas dc store_5ua_v find v(storei) at=5u
meas dc store_10ua_v find v(storei) at=10u
meas dc store_15ua_v find v(storei) at=15u
.endc
.end
