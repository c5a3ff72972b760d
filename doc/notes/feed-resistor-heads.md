# Feed resistor heads

R_feed was first drawn as the schematic had it, one square of res_generic_po, 10 um by 10 um. The kit's model of that device is the body alone (48.2 ohm a square), but Magic's generator places each end's contact row 1.985 um beyond the body. With resistance extracted, switch_dc gave R_feed = 87.1 ohm at tt against 48.5 ohm on the schematic (`signoff sim` of switch_dc at tt on a scratch copy of the kk_switch configuration with `parasitics = "rc"`). Widening to 40 um by 40 um only brought it to 71.4, 77.5 and 66.9 ohm at tt, ss_cold and ff_hot (`signoff run signoff/kk_switch.toml`, extracted), against 48.3, 54.4 and 43.8 ohm on the schematic. The loop was designed around 48 ohm, and the drive power bound is about VIN²/(6 R_feed), so a feed half as large again starves it.

## Where the extra 23 ohm came from

The extracted netlist of the 40 um feed puts 11.55 ohm between each port and the resistor's terminal. By hand, each head is much less:

| Part of one head, 40 um wide | By hand |
|---|---|
| 1.985 um of poly between the body and the contact row, 0.05 square | 2.4 ohm |
| 117 poly contacts of 152 ohm in parallel | 1.3 ohm |
| Local interconnect and 666 mcon | under 0.1 ohm |
| Sum | 3.8 ohm |

So the drawing itself is near 56 ohm, and Magic adds about 8 ohm a head. To find where, we extracted a lone resistor with the same Magic commands that signoff uses for "rc", in scratch cells (not kept):

| Lone resistor, one head | Magic's head resistance |
|---|---|
| Generated, 40 um wide, port label at the middle of the head | 11.55 ohm |
| Generated, 10 um wide, same | 19.34 ohm |
| Hand-drawn head, one row of contacts, 1.9 um from the body | 24.7 ohm |
| Same, contacts 0.5 um from the body | 23.0 ohm |
| Same, 1.9 um from the body, three rows' worth of contact | 3.5 ohm |
| Generated, 40 um wide, three contact rows (`end_contact_size 0.85`) | 3.4 ohm |

Moving the contacts 1.4 um closer saved 1.7 ohm, which is the poly's share by hand. A single row of contacts, whatever its width, costs about 9 ohm in Magic, where its cuts alone are 1.3 ohm. The excess is Magic's lumping of a thin contact row, not the poly squares and not the cuts.

## The fix

The generator's `end_contact_size` parameter draws three rows of poly contacts at each end (351 cuts), and the body is shortened to 40 um by 35 um, 0.875 square, so that body and heads together extract at 48 ohm. The schematic now holds the body as drawn (`w=40 l=35`, 42.2 ohm at tt), with the reason beside it.

| R_feed | tt | ss_cold | ff_hot |
|---|---|---|---|
| Extracted with resistance (`signoff run signoff/kk_switch.toml`) | 47.92 ohm | 53.29 ohm | 44.03 ohm |
| Schematic, body alone (`signoff sim signoff/kk_switch.toml switch_dc --schematic`) | 42.23 ohm | 47.60 ohm | 38.34 ohm |

Each head now extracts at 2.85 ohm. The extracted feed is within 0.2% of 48 ohm at tt and meets the block's 40 to 85 ohm at every corner. The schematic alone reads 38.3 ohm at ff_hot, below that range, so any run that simulates the schematic of kk_switch sees a feed about 12% low. The same holds for an extraction of capacitance only, which never sees the heads. Only a run of the extracted kk_switch with resistance gives the drawn feed.

With the three-row heads, r_on at +0.4 V of gate reads 12.85, 13.44 and 12.72 ohm at tt, ss_cold and ff_hot on the extracted switch, against 10.94, 11.52 and 10.81 ohm on the schematic.
