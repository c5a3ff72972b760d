* Pad protection of Komkick's off-chip ports, as drawn on the harvester chip

.subckt pads vin pri sec store en vss

* SEC, seven 5 V NMOS diodes in series to VSS
* SEC swings about 3.5 V below the substrate, so it gets no n+ in the substrate
* and no ordinary pad diode. Each device sits in its own isolated p-well with its
* body on its lower node, so the stack conducts only below about -5 V, and each
* device sees under 0.6 V in operation. Deep n-wells on STORE.
xsn1 vss vss sn1 sn1 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsn2 sn1 sn1 sn2 sn2 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsn3 sn2 sn2 sn3 sn3 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsn4 sn3 sn3 sn4 sn4 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsn5 sn4 sn4 sn5 sn5 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsn6 sn5 sn5 sn6 sn6 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsn7 sn6 sn6 sec sec sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* their well PNPs, p-well emitter, deep n-well base, substrate collector
* SEC's own well conducts into STORE above STORE + 0.6 V, which is SEC's path up
* to the STORE rail clamp.
xqs1 vss store sn1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqs2 vss store sn2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqs3 vss store sn3 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqs4 vss store sn4 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqs5 vss store sn5 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqs6 vss store sn6 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqs7 vss store sec sky130_fd_pr__pnp_05v5_W3p40L3p40

* VIN and PRI, a grounded-gate NMOS to VSS and a PMOS diode to STORE
* Both stay within +/-0.5 V, where the drain junctions pass at most a few uA.
xvin vin vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xvip vin store store store sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprn pri vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprp pri store store store sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* EN, an ordinary pad between the rails
xenn en vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xenp en store store store sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* STORE rail clamp, grounded-gate NMOS
xstn store vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends
