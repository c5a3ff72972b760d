* model drive: the stage's current at PRI against SEC swing, for its describing function

.include benches/parts/pads.spice

* SEC amplitude ramped 0 to amax over tramp, at the mode's frequency
* PRI swings through three phases: with SEC (sign 1) or against it (sign -1)
* at two sizes, and in quadrature. Two more stages see a third harmonic of
* 8 % on SEC, in phase and in quadrature, as the doubler's pulses put there.
.param vin=0.15 freq=114.1k amax=2.6 tramp=3m sign=-1
vamp amp 0 pwl(0 0 {tramp} {amax})
bsec sec 0 v = v(amp)*sin(6.283185307*freq*time)
bsecd secd 0 v = v(amp)*(sin(6.283185307*freq*time) + 0.08*sin(18.84955592*freq*time))
bsece sece 0 v = v(amp)*(sin(6.283185307*freq*time) + 0.08*cos(18.84955592*freq*time))
bpra prsa 0 v = sign*v(amp)/30*sin(6.283185307*freq*time)
bprb prsb 0 v = sign*v(amp)/45*sin(6.283185307*freq*time)
bprc prsc 0 v = v(amp)/40*cos(6.283185307*freq*time)
bprd prsd 0 v = sign*v(amp)/40*sin(6.283185307*freq*time)

* the stage with its generator, pads and wiring
* The PT primary is open at DC, so PRI keeps the DC that the stage sets and
* swings through a 1 uF coupling. vpt reads the current into the PT.
.subckt stage sec prs g vss
vteg teg vss dc {vin}
rteg teg vin 10
xsw vin pri g vss kk_switch
xgb sec g vss kk_gatebias
cwp pri vss 5f
cwg g vss 6f
vpt pri pt 0
cpt pt prs 1u
xpad vin pri padsec padstore paden vss pads
rpadsec padsec vss 1g
vpadstore padstore vss 0
rpaden paden vss 1meg
.ends

xa sec prsa ga 0 stage
xb sec prsb gb 0 stage
xc sec prsc gc 0 stage
xd secd prsd gd 0 stage
xe sece prsd ge 0 stage

.tran 0.1u {tramp} 0 {0.0156/freq}

.control
set num_threads=1
save v(sec) v(xa.pri) v(xb.pri) v(xc.pri) v(xd.pri) v(xe.pri) i(v.xa.vpt) i(v.xb.vpt) i(v.xc.vpt) i(v.xd.vpt) i(v.xe.vpt) v(ga) i(v.xa.vteg)
run
write drive.raw v(sec) v(xa.pri) v(xb.pri) v(xc.pri) v(xd.pri) v(xe.pri) i(v.xa.vpt) i(v.xb.vpt) i(v.xc.vpt) i(v.xd.vpt) i(v.xe.vpt) v(ga) i(v.xa.vteg)
.endc
.end
