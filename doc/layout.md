# Layout

elvnr_core (stage, bank and tail) is drawn as one cell by layout/elvnr_core.py, a klayout.db script that places the kit's PCells one at a time at fixed coordinates and draws every wire as a rectangle. `make layout` writes build/layout/elvnr_core.gds and its LEF abstract, build/layout/elvnr_core.lef. The cell is 159.4 um wide and 262.5 um tall (41,843 um2) and holds 281 PCell instances. The coil, buffer, detector and supply decoupling stay schematic.

![Drawn core](layout.png)

The plot is made by tools/plot_layout.py from the layout of 2026-12-27.

## Floorplan

The cell is mirrored about its vertical centre line, the emp side (bp, emp) on the left and the emn side on the right. From the top edge down it contains the following regions.

| Region | Contents |
|---|---|
| Varactor pair | cvp and cvn (40 um) either side of the two svaricaps (Nx=10 over Nx=4), which are turned so that their gate bars face the coupling caps and their well pins face the top edge, with rwell along the top |
| Bank units | 15 unit rows at a 5 um pitch, each a switch of six 2.33 um fingers on the centre line with its via stack, 3.1 um cap and 40 um bias resistor on either side, and the 15 gate decoupling caps (9.7 um) in two blocks over the bias resistors |
| Bank drivers | four rows of band and gate inverters at the centre, each with its bias divider (40 um to the left, 40 um to the right) |
| Stage | Q1 and Q2 (Nx=10) with their bases on top, C1 (14.3 um) under each emitter and Ce (15.2 um) beside it, the centre-tap rppd between the collectors |
| Tail legs | four rows of leg transistors with their emitter switches at the outer ends |
| Tail reference | the pmos row over qr1, qr2 and qr3, the replica and standby replica switches beside qr3 with the standby gate inverter and its gate cap beside them and the rg cap under qr3, the bit enables on the left with each nand output cap over its row and its series node cap beside it, the bias line decoupling on the right |
| Bottom edge | the standby gate chain and the two start-up resistors |

Base wiring runs on a TopMetal2 spine (mirrored on the right), which joins the coil pin at the top edge, the bottom plates of the coupling caps, the top plates of the bank unit caps and, through a stacked via band over the whole base bar, the base of Q1. Its width changes with the region it crosses, as the table below gives for the left side.

| Region | Spine (x, um) | Metal of the net under it |
|---|---|---|
| Coupling caps | -20.0 to -5.0 | the Metal5 bottom plate of cvp |
| Bank units | -14.5 to -6.6 | TopMetal1 at -10.6 to -6.7 over the unit caps, joined by a 2 by 2 TopVia2 array over each cap, and over the top 20 um Metal5 at -14.3 to -11.1, joined by TopVia1 |
| Bank drivers | -22.975 to -6.6 | none |

Over the coupling cap the spine lies on the cap's top plate, so that the capacitance it adds goes across the coupling cap and not to ground. Elsewhere it is kept off the TopMetal1 and Metal5 of other nets, and its inner edge stays 5.6 um from the centre-tap line over the bank and the drivers (TM2.bR). The 3.1 um unit caps lie under the spine at x = -10.2 to -7.1 um, with their top plates on the base and their bottom plates on the switch nodes. A TopMetal1 strap at x = -10.6 to -6.7 um covers every unit cap and joins the spine through a 2 by 2 TopVia2 array over each cap. The bank no longer carries a Metal5 spine, so the coupling cap's bottom plate reaches the spine through a Metal5 strip at x = -14.3 to -11.1 um, outside the unit plates, which runs 20 um down over the top of the bank and joins the strap through 69 TopVia1. Ten TopVia2 over the strip and the 16 of the top four unit rows join the strap to the spine there.

The base via band ends 3.5 um above the stage origin on Metal1 to Metal3 and 2.1 um higher from Metal4 up, so Via4, TopVia1 and TopVia2 carry 351, 84 and 18 cuts against 156 on each level below. Raising the lower levels as well would take the stack to 0.190 ohm but add 3.1 fF to each base against 1.0 fF, most of it to ground.

The emitter bar of Q1 is stacked up to Metal5 over the collector band as well (11 rows of Via2 to Via4 across the bar), and Metal5 runs straight down into the bottom plate of C1 and reaches the top plate of Ce through a 2 by 17 TopVia1 array along the side of C1. The collector band therefore stays on Metal1 under the emitter stack and goes up to Metal3 only at its two ends, through 48 and 32 cuts a level. Ce stands 5.1 um out from C1, so that its Metal5 bottom plate, 16.4 um wide, keeps 0.625 um from that Metal5 strap over their 15.5 um run, where the kit asks 0.6 um beside a line wider than 10 um (M5.f, doc/failures/layout-ce-plate-space.md). The bank units are ordered 3, 2, 3, 1, 3, 2, 3, 0, 3, 2, 3, 1, 3, 2, 3 from the bottom, so every bit is centred on the middle row. The switch has six 2.33 um fingers (schematic ng=6) and spans x = -1.68 to +1.68 um, because fewer and wider fingers would not fit the 5 um unit pitch with the gate strap and the source bar. Node a (the drains) is on the left and node b (the sources) on the right. Each drain carries five Via1 onto a Metal2 finger, and the three fingers join on a Metal2 bar over the gate strap, which runs to the stack of node a. The four sources join on a Metal1 bar under the device, which runs to the stack of node b. The stacks stand between the switch and the caps at x = +-1.885 to +-6.3 um, 3.4 um tall, with 63 cuts (9 by 7) of each of Via4, Via3 and Via2, and on node b of Via1 as well. Metal5 runs from the stack straight into the bottom plate, so the path holds no TopVia1. The gate of each switch reaches its track at x = +-0.6 or +-1.2 um through a via 4.42 um above the bottom of its row, clear of the drain bar.

The gate decoupling caps (9.7 um) of a bit share one TopMetal1 plate, which reaches the bit's gate track through a TopVia1 island at x = -38 um, outside the decoupling block, and a Metal4 link under the block. The links cross the unit stacks in the gap above a unit row (rows 2, 6, 8 and 10 for bits 3, 2, 1 and 0, counted from 0 at the bottom), at heights where the TopMetal1 of each island strip keeps clear of the MIM edges of the block (MIM.e). The caps sit at a pitch of 10.5 um across and 10.6 um up, which keeps the plates of two bits 1.7 um apart (TM1.b). The ground stack of the block sits between the links of bits 3 and 2. Each side holds four caps of bit 3, two of bit 2 and one of bit 1. The single cap of bit 0 sits on the left, and a dummy cap with both plates on ground takes its place on the right, so that the two base nets see the same surroundings.

The tail legs are centred at x = +-14 um. The emp legs sit left in rows b and 0 and right in rows 2 and 1, so the Nx-weighted centroid of each side falls on the centre line (10 + 2 = 8 + 4 fingers a side of it). The leg collectors reach the emp and emn lines (Metal4, x = -1.6 and +1.6 um) on Metal3, and the bases share the vbias line (Metal4, x = 0) through a Metal2 strap a row. Every trickle rhigh runs straight up its own column outside the supply lines and is tied to ground at its top end.

The bit enables reach the legs on Metal4 lines at x = -30.3 (en), -31.5 (g2), -32.7 (g1) and -33.9 um (g0) on the left, mirrored on the right, and cross between the sides on Metal3 under the legs at y = -58.2 to -61.8 um. A grounded shield runs between each pair of neighbouring lines on both metals, the Metal4 shields tied to every leg rail, so the extracted couplings between the lines stay under 0.3 fF and each line sees 33 to 51 fF to ground (doc/failures/tail-gate-line-coupling.md). en also drops on Metal4 at x = 28.5 um to the replica switch and the standby gate inverter.

Every resistor is drawn straight. A bent PCell resistor is reported by the kit's LVS deck with the length of one leg and its bend count, which never matches the schematic's total length (doc/failures/layout-bent-resistors.md). The gate feed resistors of the varactor run down a column just outside the left and right bias lines, the gate bias divider's legs from vdig, ground and vcc in three columns beside the left one, and the four 380 um lift resistors of the bit dividers run in columns outside the right-hand trickles. The cell is not 380 um tall, so each lift resistor is drawn as two straight 190 um halves in adjacent columns, joined at their lower ends. Both LVS decks add the lengths of resistors in series, and the extracted netlist holds the two halves. The four extra columns widen the cell by 6.4 um on the right.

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

The layout is checked with signoff/elvnr_core.toml (kind analog). DRC runs the kit's KLayout deck. LVS also uses the kit's KLayout deck, because Magic does not extract the svaricap. The core schematics carry no estimated wire loads, so LVS compares the layout with them directly. The results below are from `signoff run signoff/elvnr_core.toml` on the layout and schematics of 2026-12-26 (16 s in all).

| Check | Result |
|---|---|
| DRC | 0 errors, LU.b included |
| LVS | 206 devices and 16 ports match, in the port order of the configuration |
| pex | the project's own extracted netlist matches the schematics and holds 1,845 fF of wiring capacitance |
| core_tail_match | at most 0.001% at every corner |
| layout_leg_via_open | caught, `make extract` refuses the layout |

The lef check holds the abstract to the GDS: its size, the 16 ports each on its own net's metal, and no metal outside a PIN or an OBS (`signoff run signoff/elvnr_core.toml --only lef`).

The configuration passes every check (`signoff run signoff/elvnr_core.toml`, 2026-12-27). The macro configuration, signoff/elvnr.toml, lists elvnr_core as a leaf with this layout and simulates the same extracted netlist.

## Extracted netlist

Magic cannot extract the svaricap, so the configuration names the project's own netlist, build/extracted_own/elvnr_core.spice, which `make extract` builds with tools/extract_core.py. The tool extracts a copy of the layout without the varactor against the schematics without it, keeps every wiring capacitance that Magic finds, puts the varactor back at the size the layout drew, and splits the tank nets to add the series resistance of the drawn wiring. Sheet and via resistances are the typical values of the extraction section of the kit's Magic technology file. The tool finds C1, Ce, the coupling caps and the bank unit caps in Magic's netlist by their sizes, so its size constants must follow the schematics. It takes a unit cap's top plate to be on the base and puts the unit's series resistance at its bottom plate.

The spine sections, the Metal5 sheet from the emitter stack into C1 and the TopMetal1 strip to Ce are computed from the geometry. The tool traces the net from a seed point through every cut, takes each section as a list of boxes along its run, and cuts each box into slices at every edge of the metal inside it. In a slice every metal layer of the net that lies in the box counts in parallel, and the slices add in series. A lower layer counts only between its outermost cuts to the layers above and below (or a capacitor plate), so a dead end is left out, and the resistance of the cuts between layers is neglected. The via stacks are counted cut by cut. A figure is an upper bound where the net's metal beside its boxes would lower it by more than 5%, and the tool prints that note beside it.

The series path of a bank unit is counted on its own net. For every unit row the tool traces the unit node from a seed on its stack, counts the cuts of each level inside the unit's box that join the node's metal below and above (the base net's, for TopVia2), and adds the runs of metal between the levels as strips. The layout script gives each run as the length and width of a strip with the same resistance, with the length taken as the mean path of the current. The path of node a holds TopVia2, Metal5 from the plate to the stack, Via4 to Via2, the Metal2 bar and fingers and the 15 Via1 on the drains. The path of node b holds TopVia2, the Metal5, Via4 to Via1 in its stack, the Metal1 bar and the source strips, where an outer source carries half the current of an inner one. The Metal1 of the drains between their cuts and the spreading inside the plates are left out. The two paths differ, so the netlist carries one value for the units on bp and another for those on bn, and the tool refuses a layout whose rows differ.

The figures below come from the extracted layout (`make extract`, 2026-12-26). The earlier column is the drawing with 3 um bank units, a w=10u ng=4 switch and their cap bottom plates on the base (2026-12-25).

| Resistance | Between | Earlier (ohm) | Now (ohm) |
|---|---|---|---|
| coil pin | bp pin and the coupling caps | 0.0139 (upper bound) | 0.0139 (upper bound) |
| spine | coupling caps and the bank units | 0.0523 (upper bound) | 0.0470 |
| spine | bank units and the stage base band | 0.0608 | 0.0598 |
| base stack | base band and the base bar of Q1 | 0.286 | 0.286 |
| emitter | emitter bar of Q1 and the bottom plate of C1 | 0.0678 (upper bound) | 0.0678 (upper bound) |
| Ce feed | bottom plate of C1 and the top plate of Ce | 0.0669 | 0.0669 |
| bank unit, node a (bp) | base spine and the drains of the switch | 8.79 | 1.707 |
| bank unit, node b (bn) | base spine and the sources of the switch | 8.79 | 1.437 |

The pin figure leaves out the part of the cvp bottom plate beyond x = -20 um, and the emitter figure the Metal5 of the net beside the emitter sheet. The coupling section is no longer an upper bound, because the unit bottom plates have left the base net. From the coil pin to the base band the spine adds 0.121 ohm, and from the emitter bar to Ce 0.135 ohm. The spine figures leave out the cuts between the spine and the coupling cap's bottom plate, 69 TopVia1 and 26 TopVia2 that add about 0.07 ohm in series with the varactor path. The collector band on Metal1 is not given a resistance in the netlist. Apart from the bank units, the values are the same on both sides.

The earlier unit figure counted the stack's own Via1 array on both sides. On node a, however, the drains reached the stack's Metal2 through one Via1 each, so that side was nearer 11.8 ohm. The 8.79 ohm held TopVia1 (2.2 ohm) and six cuts of each of Via4 to Via1. In the unit bench at fast_hot (benches/bank_unit_ac.sp with the drawn resistance in series with each cap, schematic unit, 2026-12-26) the present unit reaches an on-state Q of 15.3 with 1.707 and 1.437 ohm, against 16.0 without wiring and 12.5 with 8.79 ohm a side. The bench carries no wiring capacitance.

The sums below include every capacitance to the net, and the tool prints them. The earlier column is the drawing of 2026-12-25 (`make extract`, 3 um units).

| Net | Earlier (fF) | Now (fF) | Earlier to ground (fF) | Now to ground (fF) |
|---|---|---|---|---|
| bp | 87.9 | 79.6 | 34.0 | 28.3 |
| bn | 87.3 | 79.5 | 34.3 | 28.8 |
| emp (emn alike) | 59.8 | 59.8 | 23.2 | 23.2 |
| vbias | 45.8 | 45.8 | 18.9 | 18.9 |

The capacitors of the extracted netlist on bp and its pieces add up as follows (build/extracted_own/elvnr_core.spice, 2026-12-25 and 2026-12-26).

| bp to | Earlier (fF) | Now (fF) |
|---|---|---|
| ground | 34.0 | 28.3 |
| emp, across C1 | 14.5 | 14.5 |
| the unit nodes of bp, in parallel with the unit caps | 12.9 | 14.0 |
| the varactor gate, across the coupling cap | 10.9 | 11.0 |
| the gate lines of the bank | 6.6 | 3.9 |
| ct | 5.4 | 5.2 |
| bn and the unit nodes of bn | 0.5 | 0.1 |
| other nets | 3.1 | 2.5 |
| total | 87.9 | 79.6 |

The 40 um coupling caps and the second varactor device came after these figures. With them `make extract` gives 89.3 fF on bp, 34.4 fF of it to ground, and 89.4 fF on bn (2026-12-26), because the larger coupling cap's bottom plate sits on the base. With Ce 0.625 um from the emitter strap, `make extract` gives 57.9 fF on emp (emn alike), 21.3 fF of it to ground, and 0.0674 ohm for the Ce feed (2026-12-27). The second svaricap sits under the first on the same gate bars, which a Metal1 to Metal3 stack joins to the gate feeds, and its well pin reaches the first one's through a Metal2 line up the centre.

The unit bottom plates have left the base, which took 5.7 fF to ground and 2.7 fF to the gate lines off bp. Most of what bp keeps to ground is the substrate capacitance of the coupling cap's bottom plate and of the spine, which the cap_cmim model does not carry. To ground, the gate lines and ct together, which all stand still at the tank frequency, bp sees 37.4 fF against 46.0 fF before.

The bottom plates now load the unit nodes instead. Each unit node carries the wiring capacitance below, a mean over the 15 units of a side.

| Unit node to | Earlier, a (fF) | Earlier, b (fF) | Now, a (fF) | Now, b (fF) |
|---|---|---|---|---|
| the nodes of the other side, nearly all the other node of its switch | 1.60 | 1.60 | 2.60 | 2.60 |
| ground | 0.98 | 1.14 | 1.69 | 2.19 |
| the nodes of the neighbouring units | 0.68 | 0.65 | 1.71 | 2.00 |
| the gate lines | 0.68 | 0.64 | 1.68 | 1.13 |
| its base | 0.86 | 0.88 | 0.94 | 0.95 |
| total | 4.91 | 5.01 | 8.78 | 9.04 |

The wider switch gives most of the rise between the nodes of a switch, along its six fingers, and the drain fingers and bar on Metal2 add to it and to the gate lines above them. The Metal5 plates of two unit rows lie 0.7 um apart, and the stacks add the substrate capacitance of their lowest metal. An on switch holds its nodes at the differential virtual ground, where this capacitance carries no current. In an off unit it lies in series with the unit cap and raises the off capacitance, so the step of a unit in the extracted core falls (Conductance of the extracted core, below).

## Tail current of the drawn core

The core_tail bench holds the core on the coil schematic and reads the vcc current in two operating points, with en asserted and with en low, at band 8, tail code 7 and vtune 0.75 V. Half the difference is the tail current a side. It does this for the extracted core and for the schematic, and the row core_tail_match holds their difference to 2%. The planted fault layout_leg_via_open leaves out the via from one base leg's collector to its emitter bus, and the extraction refuses that layout because it no longer matches the schematic.

| Corner | Tail current a side at code 7 (mA) |
|---|---|
| typical | 4.582 |
| slow_cold | 3.164 |
| slow_hot | 4.961 |
| fast_cold | 4.029 |
| fast_hot | 6.361 |

These figures come from the extracted netlist (core_tail bench in `signoff run signoff/elvnr_core.toml`, 2026-12-26, with xrr2 at 3.1 um), and the first four are the same as on the drawing of 2026-12-25. The schematic gives the same currents within 0.001% at every corner.

## Conductance of the extracted core

The extracted core is one unit, so its .ac into the base pair contains the bank and varactor loss together with the stage. The conductance bench therefore runs the same .ac a second time with the core's en held low, at the same band, vtune and frequency. That reading is the loss of the bank, the varactors, the wiring and the idle stage. It is added to the tank conductance and subtracted from the first reading to give the negative conductance of the stage. On a schematic core the bench drives the stage with its tail alone and counts the bank, varactor, buffer and detector loss in the tank, and prints the tail-off ratio beside it (tail_off_ratio).

The table below gives that split for the core alone, its bases fed from ct through 1 H chokes and driven by 1 A ac between bn and bp, at band 0, tail code 7 and 24 GHz. The idle reading holds en low and the stage reading is en asserted less en low. The figures come from the extracted netlist (.ac runs with elvnr.runs.side_admittance, 2026-12-26, about 1 s each). The earlier columns hold the extracted drawing of 2026-12-25 with the previous bank unit, its first four rows from the runs of that day and its fast_hot row from a run of 2026-12-26.

| Corner | Idle core G, earlier (mS) | Idle core G (mS) | Idle core C, earlier (fF) | Idle core C (fF) | Stage G (mS) |
|---|---|---|---|---|---|
| slow_hot | 1.980 | 1.816 | 531.9 | 549.7 | -17.12 |
| slow_cold | 1.982 | 1.816 | 531.7 | 549.5 | -16.86 |
| typical | 1.828 | 1.669 | 508.7 | 524.5 | -16.76 |
| fast_cold | 1.700 | 1.547 | 486.1 | 499.8 | -15.07 |
| fast_hot | 1.627 | 1.476 | 482.3 | 495.9 | -15.60 |

The schematic core with the present unit gives 1.489 mS, 443.5 fF and -16.49 mS at slow_hot in the same runs. With every added wiring resistor at 1 mohm the extracted idle core reads 1.383 mS at slow_hot, so the wiring costs 0.43 mS there, against 0.54 mS on the earlier drawing. Of that, the spine takes 0.34 mS, the bank unit paths 0.04 mS (0.15 mS before), the emitter path 0.04 mS and the base stack 0.01 mS, each found by setting that group alone to 1 mohm. These figures are at a fixed band and frequency, so they differ from the conductance bench, which trims the codes and runs at the oscillation frequency.

The units count most with the bank switched in. The idle core at fast_hot, tail code 7, vtune 0.75 V and 24.3 GHz reads as follows, per side (.ac runs with elvnr.runs.side_admittance and runs.CORE_OFF after tools/corners.py fast_hot --extracted, 2026-12-26). The earlier rows hold the previous unit, in the extracted drawing of 2026-12-25 and in the schematic before the change, run the same day. A row with its unit resistors at 1 mohm gives the share of the unit paths.

| Core | G band 0 (mS) | C band 0 (fF) | G band 13 (mS) | C band 13 (fF) | G band 15 (mS) | C band 15 (fF) |
|---|---|---|---|---|---|---|
| earlier schematic | 1.347 | 382.8 | 3.274 | 479.7 | 3.570 | 494.6 |
| earlier extracted | 1.662 | 482.3 | 4.375 | 565.8 | 4.773 | 578.3 |
| earlier extracted, unit paths at 1 mohm | 1.538 | 482.3 | 3.956 | 566.4 | 4.309 | 578.9 |
| schematic | 1.304 | 396.1 | 2.729 | 493.4 | 2.948 | 508.4 |
| extracted | 1.509 | 495.9 | 3.431 | 572.8 | 3.702 | 584.2 |
| extracted, unit paths at 1 mohm | 1.475 | 495.9 | 3.343 | 572.9 | 3.605 | 584.3 |

At band 13 the extracted core loses 0.94 mS less than before, and the unit paths take 0.09 mS of its loss against 0.42 mS. The wiring adds 0.70 mS to the schematic's loss at band 13 against 1.10 mS before. The step of a unit between band 0 and band 13 is 5.91 fF in the extracted core against 7.48 fF in the schematic, where the earlier drawing gave 6.42 and 7.46 fF. The larger off capacitance of the drawn unit nodes takes 8% off the extracted step, and the band plan has to allow for it.

## Output cell

elvnr_output (buffer and detector) is drawn as a second cell by layout/elvnr_output.py in the same way. `make layout` writes build/layout/elvnr_output.gds, its LEF abstract and build/layout/elvnr_output.wiring.json. The cell is 117.0 um wide and 84.8 um tall (9,922 um2) and holds 89 PCell instances. Its origin lies on the centre line at the top edge.

![Drawn output cell](layout_output.png)

The plot is made by `tools/plot_layout.py elvnr_output` from the layout of 2026-12-26.

The output follower (bp) is on the left and the dummy follower (bn) on the right. The coupling caps, stoppers, followers, sinks, hold caps with their trickle fields and the two detector followers with their bleed sinks mirror about the centre line. The generators sit on the right only, the detector bias chain on the left only.

| Region | Contents |
|---|---|
| Top edge | coupling caps (26 um) with the bp and bn pins on their top plates; hold caps (26 um) at the outer ends, their bottom plates on ground, with the trickle rhigh fields under them |
| Follower row | stoppers under the coupling caps, the output and dummy followers with their class-AB sinks outside them, the base bias resistors and the vrep feed on the centre line; the detector and replica followers with their bleed sinks and en switches beside the hold caps, det and det_ref out to the side edges |
| Left, lower part | output cap (32 um) with the out line down to its pin, the gate cap of the dummy sink (8.2 um), the detector coupling cap (8.2 um) and below it xrd and the detector bias chain (xrbt, the xqb diode, xrbb and xmb) |
| Right, lower part | dummy load cap (18.7 um) with xrdum under its outer corner, the gate cap of the output sink (20 um) with xrgp under its corner, the replica cap with xrr, the pmos pair of the sink gate generator in one well with xmd beside it, xrgn up to the gn track, xcrep, and the row of xqd, xqc, xqs and xsg over the rails with xrs, xrg, xres and xrtop above it |
| Bottom edge | vcc, gnd, vbias and en rails on Metal3, and vdb on Metal3 from the bias chain across to xrr |

Ground runs on a Metal3 trunk between the followers and the output caps, on the bottom rail and on Metal4 lines at both edges, with a Metal3 bar over the npn row of the generators. vcc reaches the detector collectors, xrtop and the pmos pair on Metal4 lines at x = -57.09 and +57.09 um, and en and vbias reach the detector switches and bleed sinks on Metal4 lines at +-45.4 and +-46.05 um. Every nmos has a ptap1 beside it and every npn13G2 its own substrate ring (LU.b).

Every resistor is drawn straight. xrg (18 um) is two straight 9 um halves in series, so that both its ends come out at the npn row. The bqn trickle is a single segment turned round, with its inner end on the dummy base and its outer end up into the bottom plate of the hold cap; fed from its outer end, its run across the replica detector gave bqn 11.3 fF against 7.4 fF on bqp. The replica cap has its top plate on br, as in the schematic, so br leaves it through a TopMetal1 strip and a TopVia1 island above the ground trunk, and its bottom plate joins the trunk beside them.

| Port | Layer | Place |
|---|---|---|
| bp, bn | TopMetal2 | top edge, x = -25 to -5 um and 5 to 25 um |
| out | TopMetal2 | 2.8 um above the bottom edge, x = -33.5 to -2.3 um |
| outi | TopMetal1 | over the emitter strip of the output follower |
| det, det_ref | Metal3 | left and right edges, y = -31.55 um |
| vcc, gnd, vbias, en | Metal3 | left end of their rails at the bottom edge |

The layout is checked with signoff/elvnr_output.toml (kind analog). `signoff run signoff/elvnr_output.toml --only drc,lvs,lef` on the layout and schematics of 2026-12-26 gives the following.

| Check | Result |
|---|---|
| DRC | 0 errors, LU.b included |
| LVS | 54 devices and 10 ports match, in the port order of the configuration |
| lef | 117 by 84.8 um, 10 pins, no metal outside a PIN or an OBS |

Its pex check passes with 499.3 fF of wiring capacitance.

### Extracted netlist of the output cell

tools/extract_output.py (run by `make extract` after the core's) takes Magic's extraction of the cell from `signoff extract signoff/elvnr_output.toml`, keeps every wiring capacitance, merges parallel fingers as the core's extraction does and moves couplings under 0.3 fF to ground except on the base and follower nets (bp, bn, ap, an, bqp, bqn, outi, outn, out) and the nets that reach them through MIM caps, and inserts the series resistance of the base feeds, the emitter runs and the output line, computed from the strips and cut arrays of build/layout/elvnr_output.wiring.json. It writes build/extracted_own/elvnr_output.spice, which signoff/elvnr.toml names as the cell's extracted view, so every row of the macro runs on both extracted cells. The run of 2026-12-26 printed:

| Run | Resistance (ohm) |
|---|---|
| bp, bn to the coupling caps | 0.039 |
| ap, an to the follower bases | 0.457 |
| follower base stack | 0.025 |
| outi, output emitter to its cap | 0.348 |
| outn, dummy emitter to its cap | 0.427 |
| out, output cap to the pin | 0.112 |

| Net | Total (fF) | To ground (fF) |
|---|---|---|
| bp, bn | 7.0 | 2.8 |
| outi | 38.5 | 15.7 |
| out | 24.7 | 15.7 |

With the core's 89.3 fF on bp (34.4 fF to ground, the core's extraction of the same day), the drawn cells load each base with about 89 fF in the core, 7.0 fF on bp in the output cell and a further 24 fF on ap and bqp behind the coupling cap and stopper, where the schematic buffer estimated 8 fF. The bands fell about two codes, and the coil was re-centred (doc/failures/output-cell-band-shift.md).

### Own rows and fault of the output cell

benches/output_cell.py drives both bases of the cell alone in antiphase with 0.34 V at 24.15 GHz, with the tail reference on vbias, out into 50 ohm and det and det_ref into 1 Mohm and 10 pF, and reads the out peak and det minus det_ref over the last 2 ns of 14 ns. It runs three netlists: the full extraction, the extracted devices and wire resistance without the wiring capacitance, and the schematic. The two rows of signoff/elvnr_output.toml hold the drawn devices to the schematic within 2%; the loss that the wiring capacitance adds is printed and judged by the macro's rows. The whole `signoff run signoff/elvnr_output.toml` of the working tree on 2026-12-26 passed (extracted layout, sink diode 2.2 um):

| Corner | Reading, devices against schematic | Out peak, devices against schematic | Out peak, extracted (mV) | Out peak, devices (mV) | Reading, extracted (mV) |
|---|---|---|---|---|---|
| typical | 0.65% | 0.51% | 293.3 | 311.1 | 178.2 |
| slow_cold | 0.92% | 0.28% | 258.8 | 294.9 | 159.0 |
| slow_hot | 0.75% | 0.42% | 269.8 | 290.6 | 148.7 |
| fast_cold | 0.66% | 0.53% | 300.2 | 316.3 | 195.9 |
| fast_hot | 0.58% | 0.52% | 289.9 | 305.1 | 174.4 |

The wiring capacitance takes 5.0 to 12.2% of the out peak and 13.0 to 20.8% of the reading (doc/failures/output-cell-wiring-loss.md). The detector table is generated from the macro with both cells extracted, so the trim converts the extracted cell's reading.

The planted fault output_dummy_load_open (tests/faults/output_dummy_load_open.patch) leaves out the strap from the dummy load resistor to the ground trunk, so that the 143 ohm load of the dummy follower hangs open. It is aimed at the cell's own bench through its first step, `make extract`, and is caught there: the sign-off's extraction refuses the patched layout because the resistor's end is on a net of its own (33 nets in the layout against 32 in the schematic), so no netlist for the bench is written.

Magic's capacitance of the base nets, from `signoff extract signoff/elvnr_output.toml` (2026-12-26), is balanced between the two sides.

| Net | Total (fF) | To ground (fF) |
|---|---|---|
| bp | 7.04 | 2.77 |
| bn | 7.04 | 2.84 |
| ap | 16.63 | 11.63 |
| an | 16.73 | 11.69 |
| bqp | 7.36 | 2.86 |
| bqn | 8.52 | 4.09 |

bqn keeps 1.2 fF more than bqp, most of it the trickle to ground that bqp does not have. build/layout/elvnr_output.wiring.json gives the series runs of bp and bn to the coupling caps, of ap and an to the follower bases, of outi and outn from the follower emitters to their caps and of out from the output cap to its pin, each as strips of metal and counts of cuts.
