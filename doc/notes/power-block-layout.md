# Layout of the power blocks

kk_switch, kk_doubler and kk_clamp are drawn by `layout/komkick.tcl`, which Magic runs headless with the kit's magicrc (`make layout`, about 3 s for every cell and the assembly). Every device comes from the kit's generators in Magic's sky130A.tcl. The script places it, paints the straps and rings in the cell itself and labels the ports on metal painted there, and each cell is written to `build/layout/CELL.gds`. kk_gatebias, kk_iref, kk_monitor and komkick_core, the assembly of all six, are described in the note on the core layout.

## The cells

**kk_switch.** The native switch is one generated device of 15 fingers of 20 um, with its diffusions shared. Every source and drain column carries metal1 and metal2, tied by a via1 column along the finger. Beyond the diffusion the drain columns merge into the PRI strap on metal2, which runs over the gate bar, and the source columns merge into a source strap below. The source strap reaches the VSS plate on metal3 through a single via2 array, so that one missing array floats every source and LVS catches it (the fault `switch_strap_via`). The switch sits in its generated p+ ring and in an n-well collector ring, both on VSS, because its drain goes below VSS at negative input. R_feed is a 40 um wide, 35 um long res_generic_po above the switch, with three rows of contacts at each head and its lower head on the PRI strap (see the note on feed resistor heads).

![kk_switch, with R_feed above the finger array](../kk_switch.png)

The plot is made by `make layout-png` from the drawn GDS.

**kk_doubler.** C_pump is a 7 x 2 array of 30 um MIM units. The top plates join on a metal4 bar above the array and come down its left side to the P bus, and the bottom plates join on the SEC bar below it. D1 is ringed like the switch, with a p+ ring and an n-well collector ring on VSS, because its source on P goes 0.56 to 0.69 V below VSS every cycle. D2 is two fingers of 10 um in its own p-well, whose tap ring is on P, over a deep n-well whose ring is tapped to STORE. It is placed 7.6 um beyond D1's collector. The well's vertical PNP is not drawn as a device, so it sits in komkick, one level above komkick_core, and in doubler_q beside kk_doubler.

**kk_clamp.** The two diode-connected nfet_01v8 sit side by side, each in its generated p+ ring, and the rings share a side.

Every port is labelled with the schematic's name on metal painted in the top cell:

| Cell | Port | Layer |
|---|---|---|
| kk_switch | vin | metal1, R_feed's upper head |
| | pri | metal2, the drain strap |
| | g | metal1, the end of the gate bar |
| | vss | metal3, the VSS plate |
| kk_doubler | sec | metal4, the bottom plate bar |
| | p | metal2, the P bus |
| | store | metal1, the deep n-well ring |
| | vss | metal1, D1's collector ring |
| kk_clamp | store | metal1 |
| | vss | metal1, xm2's ring |

## Results

Every figure below comes from `signoff run signoff/CELL.toml` (extracted layout) and from `signoff sim signoff/CELL.toml BENCH --corner CORNER --schematic` (schematic). kk_clamp and kk_doubler are extracted with capacitance only. kk_switch is extracted with resistance too.

| Cell | Size (um) | DRC | LVS | Wiring capacitance | Run time |
|---|---|---|---|---|---|
| kk_switch | 40.0 x 70.8 | clean | match | PRI 96 fF, G 30 fF, VIN 19 fF | 16 s, with its fault |
| kk_doubler | 233.1 x 88.3 | clean | match | P to SEC 1.14 pF, SEC to VSS 219 fF, P 46 fF besides, STORE 33 fF | 27 s |
| kk_clamp | 3.8 x 5.6 | clean | match | 2.9 fF in all | 9 s |

Each cell's row:

| Row | Limit | Netlist | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| R_feed (switch_dc) | 40 to 85 ohm | extracted | 47.9 | 53.3 | 44.0 |
| | | schematic, body alone | 42.2 | 47.6 | 38.3 |
| Charge a cycle at 3.5 V peak to peak on SEC, STORE at 1.2 V (doubler_q) | at least 27 pC | extracted | 30.8 | 31.8 | 28.5 |
| | | schematic | 30.0 | 31.0 | 28.4 |
| STORE at 15 uA (clamp_iv) | at most 1.70 V | extracted | 1.610 | 1.677 | 1.530 |
| | | schematic | 1.610 | 1.677 | 1.530 |

With resistance extracted, the switch's r_on at +0.4 V gate reads 12.85 ohm at tt against 10.94 ohm on the schematic. Our hand estimate of the columns and straps is about 0.3 ohm. We take most of the 1.9 ohm to be Magic's lumping of each finger's terminal at one point, which we have not checked further.

The 1.14 pF from P to SEC matches the metal4 over each MIM unit counted again as metal3 to metal4 overlap. If so, the extracted doubler has 4.5% more pump capacitance than it should, which raised its charge by 0.1 pC at ff_hot.

## The doubler's row

The row holds the architecture's 27 pC at 1.2 V. At 4 V peak to peak every corner gives 38 to 45 pC, and a D2 with its body on VSS still gives 33 to 34 pC, so that swing can't tell the two apart. At 3.5 V the correct D2 gives 28.4 to 31.0 pC and one with its body on VSS 18.9 to 23.2 pC (doubler_q on the schematic, scratch copies of its run deck with D2's body on VSS and the well PNP's emitter on VSS, not kept). The margin at ff_hot is 1.5 pC on the extracted block. If the PNP's emitter is left on P while the body moves to VSS, P's swing forward-biases the well into the substrate and the charge falls below 3 pC, so a fault of that kind must move both.

## Adding a cell

A cell is one proc named after it, which starts with `start NAME`, places its devices with `device INSTANCE GENERATOR X Y PARAMETERS`, paints with `rect`, `ring`, `collector` and `stack`, labels each port with `pin`, and ends with `finish NAME`. `origin X Y` moves the coordinates, so that a device's wiring can be drawn in the device's own. The proc is called inside the `catch` at the end of the script, so that an error stops `make layout` with a non-zero exit. Note that a generated device's contacts move its origin, so the generated cell's coordinates must be read again (from its GDS) after a change of its parameters. A block of unit devices calls `units` with its rows instead, which reads the devices from the schematic (see the note on the core layout).

## Version 1.1

C_pump is now an 8 x 2 array, one column more at the right end, and D2's two outer diffusions are STORE with the shared one on P (note on the doubler at the skewed corners), so kk_doubler is 266.2 x 88.3 um. D2's wells are as before. The clamp devices are 4.0 um wide, and kk_clamp is 3.8 x 6.0 um (note on the clamp at the skewed corners). Both cells are DRC clean and match LVS (`signoff run signoff/kk_doubler.toml` and `signoff run signoff/kk_clamp.toml`). The extracted doubler holds 1.30 pF from P to SEC, the same 81 fF a unit as the 14-unit array.
