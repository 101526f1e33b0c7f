# Core layout

elvnr_core (stage, bank and tail) is drawn as one cell by layout/elvnr_core.py, a klayout.db script that places the kit's PCells one at a time at fixed coordinates and draws every wire as a rectangle. `make layout` writes build/layout/elvnr_core.gds. The cell is 153.0 um wide and 252.5 um tall (38,632 um2) and holds 266 PCell instances. The coil, buffer, detector and supply decoupling stay schematic.

![Drawn core](layout.png)

The plot is made by tools/plot_layout.py from the layout of 2026-12-25.

## Floorplan

The cell is mirrored about its vertical centre line, the emp side (bp, emp) on the left and the emn side on the right. From the top edge down it contains the following regions.

| Region | Contents |
|---|---|
| Varactor pair | cvp and cvn (30 um) either side of the svaricap, which is turned so that its two gate bars face the coupling caps and its well pin faces the top edge, with rwell along the top |
| Bank units | 15 unit rows at a 5 um pitch, each a switch of four 2.5 um fingers on the centre line with its 3 um cap, via stack and 40 um bias resistor on either side, and the 15 gate decoupling caps in two blocks over the bias resistors |
| Bank drivers | four rows of band and gate inverters at the centre, each with its bias divider (40 um to the left, 40 um to the right) |
| Stage | Q1 and Q2 (Nx=10) with their bases on top, C1 (14.3 um) under each emitter and Ce (15.2 um) beside it, the centre-tap rppd between the collectors |
| Tail legs | four rows of leg transistors with their emitter switches at the outer ends |
| Tail reference | the pmos row over qr1, qr2 and qr3, the bit enables on the left with each nand output cap over its row, the bias line decoupling on the right |
| Bottom edge | the replica gate chain and the two start-up resistors |

Base wiring runs on a TopMetal2 spine (mirrored on the right), which joins the coil pin at the top edge, the bottom plates of the coupling and bank caps and, through a stacked via band over the whole base bar, the base of Q1. Its width changes with the region it crosses, as the table below gives for the left side.

| Region | Spine (x, um) | Metal of the net under it |
|---|---|---|
| Coupling caps | -20.0 to -5.0 | the Metal5 bottom plate of cvp |
| Bank units | -14.5 to -6.6 | TopMetal1 at -10.6 to -7.95 and Metal5 at -10.6 to -6.6, joined by TopVia1 and TopVia2 arrays |
| Bank drivers | -22.975 to -6.6 | none |

Over the coupling cap the spine lies on the cap's top plate, so that the capacitance it adds goes across the coupling cap and not to ground. Elsewhere it is kept off the TopMetal1 and Metal5 of other nets, and its inner edge stays 5.6 um from the centre-tap line over the bank and the drivers (TM2.bR). The 3 um unit caps grew toward the spine from their edge at x = -3.51 um, which keeps their bottom plates 0.525 um from the Metal5 of the via stacks. Their top plates then start at x = -6.27 um, so the spine's TopMetal1 strap ends at x = -7.95 um to keep the 1.64 um TopMetal1 space. The TopMetal2 edge at x = -6.6 um needed no change, because it stays off the unit top plates.

The base via band ends 3.5 um above the stage origin on Metal1 to Metal3 and 2.1 um higher from Metal4 up, so Via4, TopVia1 and TopVia2 carry 351, 84 and 18 cuts against 156 on each level below. Raising the lower levels as well would take the stack to 0.190 ohm but add 3.1 fF to each base against 1.0 fF, most of it to ground.

The emitter bar of Q1 is stacked up to Metal5 over the collector band as well (11 rows of Via2 to Via4 across the bar), and Metal5 runs straight down into the bottom plate of C1 and reaches the top plate of Ce through a 2 by 17 TopVia1 array along the side of C1. The collector band therefore stays on Metal1 under the emitter stack and goes up to Metal3 only at its two ends, through 48 and 32 cuts a level. The bank units are ordered 3, 2, 3, 1, 3, 2, 3, 0, 3, 2, 3, 1, 3, 2, 3 from the bottom, so every bit is centred on the middle row. Each unit cap reaches its switch through one TopVia1 and arrays of Via4 to Via1 three cuts high and two wide. A wider array would crowd the gate tracks at x = +-1.2 um. The switch has four 2.5 um fingers (schematic ng=4), because two fingers of 5 um would not fit the 5 um unit pitch with the gate strap and the source bar.

The gate decoupling caps of a bit share one TopMetal1 plate, which reaches the bit's gate track through a TopVia1 island at x = -36 um, outside the decoupling block, and a Metal4 link under the block. The ground stack of the block sits between the links of bits 3 and 2. Each side holds four caps of bit 3, two of bit 2 and one of bit 1. The single cap of bit 0 sits on the left, and a dummy cap with both plates on ground takes its place on the right, so that the two base nets see the same surroundings.

The tail legs are centred at x = +-14 um. The emp legs sit left in rows b and 0 and right in rows 2 and 1, so the Nx-weighted centroid of each side falls on the centre line (10 + 2 = 8 + 4 fingers a side of it). The leg collectors reach the emp and emn lines (Metal4, x = -1.6 and +1.6 um) on Metal3, and the bases share the vbias line (Metal4, x = 0) through a Metal2 strap a row. Every trickle rhigh runs straight up its own column outside the supply lines and is tied to ground at its top end.

Every resistor is drawn straight. A bent PCell resistor is reported by the kit's LVS deck with the length of one leg and its bend count, which never matches the schematic's total length (doc/failures/layout-bent-resistors.md). The gate feed and gate bias resistors of the varactor run down a column just outside the left and right bias lines, and the four 180 um lift resistors of the bit dividers run in columns outside the right-hand trickles.

Ground runs on Metal2 lines at x = +-60 um with a Metal3 rail in every row, and every nmos has a substrate tie within 20 um (LU.b), either a ptap1 beside it or the substrate ring of an npn13G2. vcc runs on a Metal2 line at x = -63 um with Metal5 feeds to the reference and the replica chain, and vdig on Metal2 lines at x = -61.5 and +63 um joined along the top edge.

## Ports

| Port | Layer | Place |
|---|---|---|
| bp, bn | TopMetal2 | top edge, x = -8.6 and +8.6 um, 4 um wide |
| ct | TopMetal2 | top edge, centre, 2 um wide |
| vtune | Metal1 | top edge, x = 41.8 um |
| band0 to band3 | Metal3 | left edge, one in each driver row |
| tail0 to tail2, en | Metal3 | left edge, beside the bit enables; en on its own track 1.7 um below the tail2 input |
| vcc, vdig, gnd | Metal2 | bottom end of their lines |
| vbias | Metal4 | the vbias line below the legs |

## Verification

The layout is checked with signoff/elvnr_core.toml (kind analog). DRC runs the kit's KLayout deck. LVS also uses the kit's KLayout deck, because Magic does not extract the svaricap. The core schematics carry no estimated wire loads, so LVS compares the layout with them directly. The results below are from `signoff run signoff/elvnr_core.toml` on the layout and schematics of 2026-12-25 (22 s in all).

| Check | Result |
|---|---|
| DRC | 0 errors, LU.b included |
| LVS | 197 devices and 16 ports match, in the port order of the configuration |
| pex | the project's own extracted netlist matches the schematics and holds 1,536 fF of wiring capacitance |
| core_tail_match | at most 0.001% at every corner |
| layout_leg_via_open | caught, `make extract` refuses the layout |

The configuration passes every check (`signoff run signoff/elvnr_core.toml`, 2026-12-25). The macro configuration, signoff/elvnr.toml, lists elvnr_core as a leaf with this layout and simulates the same extracted netlist.

## Extracted netlist

Magic cannot extract the svaricap, so the configuration names the project's own netlist, build/extracted_own/elvnr_core.spice, which `make extract` builds with tools/extract_core.py. The tool extracts a copy of the layout without the varactor against the schematics without it, keeps every wiring capacitance that Magic finds, puts the varactor back at the size the layout drew, and splits the tank nets to add the series resistance of the drawn wiring. Sheet and via resistances are the typical values of the extraction section of the kit's Magic technology file. The tool finds C1, Ce, the coupling caps and the bank unit caps in Magic's netlist by their sizes, so its size constants must follow the schematics.

The spine sections, the Metal5 sheet from the emitter stack into C1 and the TopMetal1 strip to Ce are computed from the geometry. The tool traces the net from a seed point through every cut, takes each section as a list of boxes along its run, and cuts each box into slices at every edge of the metal inside it. In a slice every metal layer of the net that lies in the box counts in parallel, and the slices add in series. A lower layer counts only between its outermost cuts to the layers above and below (or a capacitor plate), so a dead end is left out, and the resistance of the cuts between layers is neglected. The via stacks are counted cut by cut. A figure is an upper bound where the net's metal beside its boxes would lower it by more than 5%, and the tool prints that note beside it.

The figures below come from the extracted layout (`make extract`, 2026-12-25). The earlier column is the drawing with 16 um C1, 17 um Ce and 2.65 um bank units.

| Resistance | Between | Earlier (ohm) | Now (ohm) |
|---|---|---|---|
| coil pin | bp pin and the coupling caps | 0.0139 (upper bound) | 0.0139 (upper bound) |
| spine | coupling caps and the bank units | 0.0520 | 0.0523 (upper bound) |
| spine | bank units and the stage base band | 0.0618 | 0.0608 |
| base stack | base band and the base bar of Q1 | 0.458 | 0.286 |
| emitter | emitter bar of Q1 and the bottom plate of C1 | 0.0679 (upper bound) | 0.0678 (upper bound) |
| Ce feed | bottom plate of C1 and the top plate of Ce | 0.0599 | 0.0669 |
| bank unit | unit cap top plate and its switch | 11.79 | 8.79 |

The pin figure leaves out the part of the cvp bottom plate beyond x = -20 um, and the emitter figure the Metal5 of the net beside the emitter sheet. The coupling section is now marked as an upper bound because the larger unit bottom plates widen the base net's Metal5 beside it. From the coil pin to the base band the spine adds 0.127 ohm, and from the emitter bar to Ce 0.135 ohm. The Ce feed rose because its TopVia1 array follows the side of the smaller C1 (34 cuts against 38). The collector band on Metal1 is not given a resistance in the netlist. The values are the same on both sides.

The sums below include every capacitance to the net, and the tool prints them.

| Net | Earlier (fF) | Now (fF) | Now to ground (fF) |
|---|---|---|---|
| bp | 86.8 | 87.9 | 34.0 |
| bn | 86.2 | 87.3 | 34.3 |
| emp (emn alike) | 61.5 | 59.8 | 23.2 |
| vbias | 45.7 | 45.8 | 18.9 |

Most of the base figure is the substrate capacitance of the cap bottom plates that sit on the base net (the two 30 um coupling caps and the 15 unit caps a side), which the cap_cmim model does not carry. The raised base stack adds 1.0 fF to bp and the 3 by 2 unit stacks 0.7 fF, measured by drawing each back alone. emp lost 1.7 fF with the smaller C1 and Ce and with the emitter buses 1.7 um shorter, because the tail legs follow the bottom of C1 up. Between bp and emp lie 14.5 fF (15.0 fF before), which add to C1, and 10.7 fF lie between bp and the gate of the varactor, across the coupling cap.

## Tail current of the drawn core

The core_tail bench holds the core on the coil schematic and reads the vcc current in two operating points, with en asserted and with en low, at band 8, tail code 7 and vtune 0.75 V. Half the difference is the tail current a side. It does this for the extracted core and for the schematic, and the row core_tail_match holds their difference to 2%. The planted fault layout_leg_via_open leaves out the via from one base leg's collector to its emitter bus, and the extraction refuses that layout because it no longer matches the schematic.

| Corner | Tail current a side at code 7 (mA) |
|---|---|
| typical | 4.582 |
| slow_cold | 3.164 |
| slow_hot | 4.961 |
| fast_cold | 4.029 |

These figures come from the extracted netlist (core_tail bench in `signoff run signoff/elvnr_core.toml`, 2026-12-25, with xrr2 at 3.1 um). The schematic gives the same currents within 0.001% at every corner.

## Conductance of the extracted core

The extracted core is one unit, so its .ac into the base pair contains the bank and varactor loss together with the stage. The conductance bench therefore runs the same .ac a second time with the core's en held low, at the same band, vtune and frequency. That reading is the loss of the bank, the varactors, the wiring and the idle stage. It is added to the tank conductance and subtracted from the first reading to give the negative conductance of the stage. On a schematic core the bench drives the stage with its tail alone and counts the bank, varactor, buffer and detector loss in the tank, and prints the tail-off ratio beside it (tail_off_ratio).

The table below gives that split for the core alone, its bases fed from ct through 1 H chokes and driven by 1 A ac between bn and bp, at band 0, tail code 7 and 24 GHz. The idle reading holds en low and the stage reading is en asserted less en low. The figures come from the extracted netlist (.ac runs of 2026-12-25, about 2 s each).

| Corner | Idle core G (mS) | Idle core C (fF) | Stage G (mS) |
|---|---|---|---|
| slow_hot | 1.980 | 531.9 | -17.12 |
| slow_cold | 1.982 | 531.7 | -16.87 |
| typical | 1.828 | 508.7 | -16.77 |
| fast_cold | 1.700 | 486.1 | -15.08 |

The schematic core gives 1.526 mS, 428.3 fF and -16.49 mS at slow_hot in the same runs. With every added wiring resistor at zero the extracted idle core reads 1.427 mS at slow_hot, so the wiring costs 0.55 mS there. Of that, the spine takes 0.35 mS, the bank unit stacks 0.15 mS, the emitter path 0.04 mS and the base stack 0.01 mS, each found by setting that group alone to zero. These figures are at a fixed band and frequency, so they differ from the conductance bench, which trims the codes and runs at the oscillation frequency.
