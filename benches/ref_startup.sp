* ref_startup: reference start-up on a 5 ms STORE ramp

* STORE 0 to 1.0 V in 5 ms through 1 kohm
vsrc src 0 pwl(0 0 5m 1.0)
rsrc src store 1k

xref store 0 pbias nbias ready kk_iref

* one branch copied by eight mirror units like the reference's own, drain held near nbias
xcopy_1 copy pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy_2 copy pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy_3 copy pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy_4 copy pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy_5 copy pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy_6 copy pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy_7 copy pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy_8 copy pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
vcopy copy 0 0.35

.save v(store) i(vcopy) v(ready)
.tran 10u 10m 0 20u

.include benches/parts/ref_meas.spice
.end
