# Layout of the core

komkick_core is drawn by `layout/komkick.tcl` with the power blocks (see the note on the layout of the power blocks). The six leaves stand in one line above two buses, VSS on metal3 and STORE on metal4. From the left, they are the gate bias, the switch with R_feed above it, and the doubler, whose D1 sits at its left end next to the switch. The STORE blocks follow beyond the doubler's far end: the clamp, the reference, and last the monitor. D1 and the switch keep their p+ and n-well collector rings on VSS, and the monitor starts 390 um from D1 and 410 um from the switch.

![komkick_core, from the gate bias at the left to the monitor at the right](../komkick_core.png)

The plot is made by `make layout-png` from the drawn GDS.

## Wiring

The switch's high-current nets are labelled where they leave the switch. VSS is a 19.2 um wide metal3 strap from the switch's source plate down to the bus, PRI a metal3 plate over the drain strap with a via2 array, and VIN a metal3 plate over R_feed's upper head with via1 and via2 arrays, so that the assembly adds nothing to r_on or the feed. G runs on metal3 from the gate bias to the end of the switch's gate bar, and SEC on metal3 from C_c's plate to the left end of the doubler's SEC bar. D2's deep n-well ring and D1's collector drop on metal1 to the buses. The reference's and the monitor's trunks reach the buses from above, and PBIAS, NBIAS and READY join the two blocks on metal4 over their tops.

| Port | Layer | Where |
|---|---|---|
| vin | metal3 | plate over R_feed's upper head |
| pri | metal3 | plate over the switch's drain strap |
| g | metal3 | the G wire |
| sec | metal3 | the SEC wire |
| p | metal2 | the doubler's P bus |
| store | metal4 | the STORE bus |
| en | metal3 | the monitor's EN trunk, above the monitor |
| vss | metal3 | the VSS bus |

## Blocks of unit devices

kk_gatebias, kk_iref and kk_monitor are built by one procedure of the script, `units`. It reads the block's devices, nets and sizes from its schematic, so a change of size in `design/` needs no change in the script, and it stops with an error if the schematic holds a device that no row places. Each block's proc lists only its rows of instance names, with a leading minus for a dummy of that device's size whose every terminal is on its body. Every device keeps its generated guard ring. Drain, source and ring go down on metal1 to a channel of metal2 tracks under the row, and the gate goes up to a channel above it. A net that joins two channels does so on a metal3 riser near the middle of its taps, and each port runs on a metal3 trunk at the block's right edge, where it is labelled. The block's MIM sits beyond the trunks, with its bottom plate on the last trunk and its top plate brought back over them on metal4.

The patterns are these:

- kk_gatebias: xmpg, xmpb and xmps in one row whose n-wells join on VSS, with C_c to the right. G touches only C_c's top plate and p+ diffusion.
- kk_iref: the branch mirrors a, b and c in two rows, each reading the same both ways (A B C B A A B C B A, then B A C A B B A C A B), with a dummy at each end. The 1:16 pair stands in three rows with xn1 at the centre of the middle one and dummies filling the outer rows. The self-cascode devices and the start-up devices have rows of their own.
- kk_monitor: the three sense devices at the bottom in a deep n-well, whose ring is tapped to STORE and whose p-well is on tap_c. Above them the comparator pair reads the same both ways inside the limit mirror (pd pcp pd pcp pcp pd pcp pd), with DETECT's sink under it, and the small inverter and driver devices above that, so that DETECT, TRIP_N, SENSE and EN stay in neighbouring rows. The ladder's feeds (a b d c c d b a) read the same both ways, and rung d's three diode units alternate with two of rung c's so that their centroid falls on the axis, where rung d's lower device stands in the row above.

## Results

Every figure below comes from `signoff run signoff/CELL.toml` (extracted layout) and from `signoff sim signoff/CELL.toml BENCH --corner tt,ss_cold,ff_hot --schematic` (schematic). The leaves are extracted with capacitance only, except kk_switch, and so is the assembly (see the note on resistance extraction of the core).

| Cell | Size (um) | Area (um²) | DRC | LVS | Run time |
|---|---|---|---|---|---|
| kk_switch | 40.0 x 70.8 | 2,832 | clean | match | 16 s, with its fault |
| kk_gatebias | 48.2 x 20.4 | 983 | clean | match | 9 s |
| kk_doubler | 233.1 x 88.3 | 20,572 | clean | match | see the power blocks |
| kk_clamp | 3.8 x 5.6 | 21 | clean | match | see the power blocks |
| kk_iref | 137.9 x 123.4 | 17,020 | clean | match | 12 s |
| kk_monitor | 147.2 x 130.0 | 19,138 | clean | match | 21 s, with kk_iref |
| komkick_core | 655.1 x 162.0 | 106,116 | clean | match | 6 min 46 s on two cores |

| Row | Limit | Netlist | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| G's mean at 20 mV peak to peak on SEC (gate_rest) | -50 to +50 mV | extracted | 0.005 | 0.002 | 0.010 |
| | | schematic | 0.005 | 0.002 | 0.010 |
| Reference current 10 ms after STORE rises (ref_startup) | at least 1 nA | extracted | 2.84 | 2.04 | 6.34 |
| | | schematic | 2.84 | 2.04 | 6.34 |
| Monitor rising trip, nominal (monitor_trip) | 0.8 to 1.0 V | extracted | 0.918 | 0.926 | 0.957 |
| | | schematic | 0.911 | 0.916 | 0.956 |
| Enable after +150 mV (charge_p150) | at most 8 ms | extracted | 2.94 | 3.00 | 3.32 |
| | | schematic | 3.02 | 3.10 | 3.35 |

In the assembly's +150 mV run STORE was 1.00, 1.05 and 0.99 V when enable was first asserted, the PT took 7.8, 8.0 and 7.1 uW, and G's mean was -0.26 to -0.27 V.

gate_rest holds the block at 20 mV peak to peak on SEC for 5 ms, then 4 V for 1 ms, then none for 4 ms, with 2.5 pF on G for the switch gate. It also prints G's mean at full swing and G's level 4 ms after the swing stops. On the extracted block these were -97 and -100 mV at tt, -59 and -61 mV at ss_cold, and -167 and -169 mV at ff_hot. So the bias barely recovers in 4 ms once SEC is still.

Extraction of the assembly found this wiring capacitance, coupling included:

| Net | Assembly | Of it in the leaves | Between the leaves |
|---|---|---|---|
| SEC | 1,419 fF | 1,410 fF (1.14 pF of the doubler's to P) | 9 fF |
| PRI | 101 fF | 96 fF | 5 fF |
| G | 89 fF | 83 fF | 6 fF |
| STORE | 1,069 fF | 1,014 fF | 55 fF |
| EN | 49 fF | 47 fF | 2 fF |

The last column replaced the estimated wire loads in komkick, which were 0.5 pF on SEC, 0.3 pF on PRI and STORE, 0.1 pF on G and 20 fF on EN.

## Not done yet

The assembly is long and low because every unit device keeps its own guard ring. Shared rings would roughly halve the reference and the monitor. No planted fault has been run on the drawn reference or monitor, and the assembly has not been run with mismatch.

## Version 1.1

The wider doubler moved the clamp, the reference and the monitor 33.1 um to the right, and the core is now 688.2 x 162.0 um. The STORE and VSS buses grew with them. The wiring on STORE is 58.6 fF, against 55.4 fF before, which the 60 fF in komkick still covers, and the other nets' wiring is unchanged (extracted core less the extracted leaves, from `signoff extract`). `signoff run signoff/komkick_core.toml` passes DRC and LVS and asserts EN after 2.85, 2.94 and 3.12 ms at tt, ss_cold and ff_hot, in 6 min 34 s on two cores.
