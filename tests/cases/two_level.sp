* two-level deck for the netlist reader
.include tests/cases/two_level_parts.spice

.PARAM vstep=0.1 other=2
VIN In 0 DC {vstep}
XTOP In OUT Gnd PAIR   $ top instance
+ scale = 1
ROUT out 0 1k
.tran 1n 10n
.end
xafter in 0 pair
