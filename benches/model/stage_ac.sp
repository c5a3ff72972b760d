* model stage_ac: small-signal admittance of all but the PT, at one input

.include benches/parts/pads.spice
.include design/komkick.spice

* generator, 10 ohm
.param vin=0.15
vteg teg 0 dc {vin} ac 0
rteg teg vin 10

xkk vin pri sec store en 0 komkick
xpad vin pri sec store en 0 pads
cstore store 0 10n
rstore store 0 20meg
cen en 0 1p

* PT ports, open at DC as the PT is, shorted above 1 Hz
vpri pria 0 dc 0 ac 0
cpri pria pri 1
vsec seca 0 dc 0 ac 0
csec seca sec 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print v(pri) v(xkk.g) v(sec)

* one column of the admittance a run: generator, PRI, SEC
alter @vteg[acmag] = 1
ac lin 41 40k 140k
let ip = -i(vpri)
let is = -i(vsec)
wrdata stage_teg.txt real(ip) imag(ip) real(is) imag(is)
alter @vteg[acmag] = 0
alter @vpri[acmag] = 1
ac lin 41 40k 140k
let ip = -i(vpri)
let is = -i(vsec)
wrdata stage_pri.txt real(ip) imag(ip) real(is) imag(is)
alter @vpri[acmag] = 0
alter @vsec[acmag] = 1
ac lin 41 40k 140k
let ip = -i(vpri)
let is = -i(vsec)
wrdata stage_sec.txt real(ip) imag(ip) real(is) imag(is)
.endc
.end
