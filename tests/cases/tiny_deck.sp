* tiny stress deck, a pulse of vstep into a divider
.param vstep=0.5
vsrc in 0 pwl(0 0 1u 0 1.1u {vstep} 2u {vstep} 2.1u 0)
xdut in store 0 divider
.tran 10n 3u
.end
