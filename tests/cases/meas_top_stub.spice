* generator, PT and gate held at zero for the drive measurements

.param vstep=0.15
vteg teg 0 0
vpt pri 0 0
xkk kkstub

.subckt kkstub
vg g 0 0
.ends
