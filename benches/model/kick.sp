* model kick: small-signal growth of the loop from its operating point

.include benches/parts/pt_rosen.spice
.include benches/parts/board.spice
.include design/komkick.spice

* generator held at the input, 10 ohm
.param vin=0.15
vteg teg 0 dc {vin}
rteg teg vin 10

xkk vin pri sec store en 0 komkick
xbrd vin pri sec store en 0 board

* 1 nA for 1 us into SEC, about 50 uV on its 18 pF
ikick 0 sec pulse(0 1n 5u 10n 10n 1u)

.option reltol=1e-4
.tran 0.1u 300u 0 0.2u

.control
set num_threads=1
save v(sec)
run
write kick.raw v(sec)
.endc
.end
