# Core layout

elvnr_core (stage, bank and tail) is drawn as one cell by layout/elvnr_core.py, a klayout.db script that places the kit's PCells one at a time at fixed coordinates and draws every wire as a rectangle. `make layout` writes build/layout/elvnr_core.gds. The cell is 153.0 um wide and 252.5 um tall (38,632 um2) and holds 266 PCell instances. The coil, buffer, detector and supply decoupling stay schematic.

![Drawn core](layout.png)

The plot is made by tools/plot_layout.py from the layout of 2026-12-25.

## Floorplan

The cell is mirrored about its vertical centre line, the emp side (bp, emp) on the left and the emn side on the right. From the top edge down it contains the following regions.

| Region | Contents |
|---|---|
| Varactor pair | cvp and cvn (30 um) either side of the svaricap, which is turned so that its two gate bars face the coupling caps and its well pin faces the top edge, with rwell along the top |
| Bank units | 15 unit rows at a 5 um pitch, each a switch on the centre line with its cap, via stack and 40 um bias resistor on either side, and the 15 gate decoupling caps in two blocks over the bias resistors |
| Bank drivers | four rows of band and gate inverters at the centre, each with its bias divider (40 um to the left, 40 um to the right) |
| Stage | Q1 and Q2 (Nx=10) with their bases on top, C1 under each emitter and Ce beside it, the centre-tap rppd between the collectors |
| Tail legs | four rows of leg transistors with their emitter switches at the outer ends |
| Tail reference | the pmos row over qr1, qr2 and qr3, the bit enables on the left with each nand output cap over its row, the bias line decoupling on the right |
| Bottom edge | the replica gate chain and the two start-up resistors |

Base wiring runs on a TopMetal2 spine (mirrored on the right), which joins the coil pin at the top edge, the bottom plates of the coupling and bank caps and, through a stacked via band over the whole base bar, the base of Q1. Its width changes with the region it crosses, as the table below gives for the left side.

| Region | Spine (x, um) | Metal of the net under it |
|---|---|---|
| Coupling caps | -20.0 to -5.0 | the Metal5 bottom plate of cvp |
| Bank units | -14.5 to -6.6 | TopMetal1 at -10.6 to -7.8 and Metal5 at -10.6 to -6.6, joined by TopVia1 and TopVia2 arrays |
| Bank drivers | -22.975 to -6.6 | none |

Over the coupling cap the spine lies on the cap's top plate, so that the capacitance it adds goes across the coupling cap and not to ground. Elsewhere it is kept off the TopMetal1 and Metal5 of other nets, and its inner edge stays 5.6 um from the centre-tap line over the bank and the drivers (TM2.bR).

The emitter bar of Q1 is stacked up to Metal5 over the collector band as well (11 rows of Via2 to Via4 across the bar), and Metal5 runs straight down into the bottom plate of C1 and reaches the top plate of Ce through a 2 by 19 TopVia1 array. The collector band therefore stays on Metal1 under the emitter stack and goes up to Metal3 only at its two ends, through 48 and 32 cuts a level. The bank units are ordered 3, 2, 3, 1, 3, 2, 3, 0, 3, 2, 3, 1, 3, 2, 3 from the bottom, so every bit is centred on the middle row. Each unit cap reaches its switch through one TopVia1 and 2 by 2 arrays of Via4 to Via1.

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
| tail0 to tail2, en | Metal3 | left edge, beside the bit enables |
| vcc, vdig, gnd | Metal2 | bottom end of their lines |
| vbias | Metal4 | the vbias line below the legs |

## Verification

The layout is checked with signoff/elvnr_core.toml (kind analog). DRC runs the kit's KLayout deck. LVS also uses the kit's KLayout deck, because Magic does not extract the svaricap. The results below are from the layout and schematics of 2026-12-25.

| Check | Result | Run |
|---|---|---|
| DRC | 0 errors, LU.b included | `signoff run signoff/elvnr_core.toml`, and the kit's run_drc.py on one thread without density |
| LVS | fails, because the schematics hold seven estimated wire loads (cparasitic), which cannot be drawn | `signoff run signoff/elvnr_core.toml` |
| LVS | match | `signoff run` of the same configuration on copies of the four core schematics without the cparasitic lines |
| pex | the project's own extracted netlist matches the schematics | `signoff run signoff/elvnr_core.toml` |

The configuration ends OPEN, with LVS on signoff/pending.

## Extracted netlist

Magic cannot extract the svaricap, so the configuration names the project's own netlist, build/extracted_own/elvnr_core.spice, which `make extract` builds with tools/extract_core.py. The tool extracts a copy of the layout without the varactor against the schematics without it, keeps every wiring capacitance that Magic finds, puts the varactor back at the size the layout drew, and splits the tank nets to add the series resistance of the drawn wiring. Sheet and via resistances are the typical values of the extraction section of the kit's Magic technology file.

The spine sections, the Metal5 sheet from the emitter stack into C1 and the TopMetal1 strip to Ce are computed from the geometry. The tool traces the net from a seed point through every cut, takes each section as a list of boxes along its run, and cuts each box into slices at every edge of the metal inside it. In a slice every metal layer of the net that lies in the box counts in parallel, and the slices add in series. A lower layer counts only between its outermost cuts to the layers above and below (or a capacitor plate), so a dead end is left out, and the resistance of the cuts between layers is neglected. The via stacks are counted cut by cut. A figure is an upper bound where the net's metal beside its boxes would lower it by more than 5%, and the tool prints that note beside it.

| Resistance | Between | Before (ohm) | Now (ohm) |
|---|---|---|---|
| coil pin | bp pin and the coupling caps | 0.056 | 0.0139 (upper bound) |
| spine | coupling caps and the bank units | 0.149 | 0.0520 |
| spine | bank units and the stage base band | 0.188 | 0.0618 |
| base stack | base band and the base bar of Q1 | 0.458 | 0.458 |
| emitter | emitter bar of Q1 and the bottom plate of C1 | 0.257 | 0.0679 (upper bound) |
| Ce feed | bottom plate of C1 and the top plate of Ce | 0.143 | 0.0599 |
| bank unit | unit cap top plate and its switch | 11.79 | 11.79 |

The first column is the earlier drawing with TopMetal2 alone counted along the spine. The pin figure leaves out the part of the cvp bottom plate beyond x = -20 um, and the emitter figure the Metal5 of the net beside the emitter sheet. From the coil pin to the base band the spine now adds 0.128 ohm (0.393 before), and from the emitter bar to Ce 0.128 ohm (0.400 before). The collector band on Metal1 is not given a resistance in the netlist.

The values are the same on both sides. The unit stack adds about 10% to the 115 ohm of an on switch.

The extracted wiring capacitance is larger than the estimated wire loads of the schematic, mostly because the bottom plates of the bank and coupling caps sit on the base net. The sums below include every capacitance to the net, and the tool prints them.

| Net | Before (fF) | Now (fF) | Now to ground (fF) | Estimated load in the schematic (fF) |
|---|---|---|---|---|
| bp | 78.0 | 86.8 | 33.5 | 9 |
| bn | 77.3 | 86.2 | 33.9 | 9 |
| emp (emn alike) | 59.9 | 61.5 | 24.4 | 4 |
| vbias | 45.7 | 45.7 | 18.7 | 10 |

Of the 8.8 fF added to bp, 4.3 fF lies between the spine and the cvp top plate, across the coupling cap, and 2.2 fF goes to ground. On emp the emitter stack over the collector band took 2.9 fF off vcc and added 4.3 fF to ground, 1.6 fF in all. Between bp and emp lie 15.0 fF (14.9 fF before), which add to C1. With this capacitance the macro oscillates 6 to 7% below the schematic, which takes the top of the tuning range below 24.5 GHz (doc/failures/layout-tank-capacitance.md).

## Tail current of the drawn core

The core_tail bench holds the core on the coil schematic and reads the vcc current in two operating points, with en asserted and with en low, at band 8, tail code 7 and vtune 0.75 V. Half the difference is the tail current a side. It does this for the extracted core and for the schematic, and the row core_tail_match holds their difference to 2%. The planted fault layout_leg_via_open leaves out the via from one base leg's collector to its emitter bus, and the extraction refuses that layout because it no longer matches the schematic.

| Corner | Tail current a side at code 7 (mA) |
|---|---|
| typical | 3.621 |
| slow_cold | 2.494 |
| slow_hot | 3.912 |
| fast_cold | 3.199 |

These figures come from the extracted netlist (core_tail bench in `signoff run signoff/elvnr_core.toml`, 2026-12-25). The schematic gives the same currents within 0.002% at every corner.

## Conductance of the extracted core

The extracted core is one unit, so its .ac into the base pair contains the bank and varactor loss together with the stage. The conductance bench must then run the same .ac a second time with the tail off, at the same band, vtune and frequency. That reading is the loss of the bank, the varactors and the idle stage. It is added to the tank conductance and subtracted from the first reading to give the negative conductance of the stage. On the schematic the bench drives the stage with its tail alone and counts the bank, varactor, buffer and detector loss in the tank.

The table below gives that split for the core alone, its bases fed from ct through 1 H chokes and driven by 1 A ac between bn and bp, at band 0, tail code 7 and 24 GHz. The idle reading holds en low and the stage reading is en asserted less en low. The tank adds the buffer, the detector and the coil, and the ratio is the stage's negative conductance over it. The figures come from the extracted netlist (.ac runs of 2026-12-25, under 3 s each), the earlier drawing on the left of each pair.

| Corner | Idle core G (mS) | Idle core C (fF) | Stage G (mS) | Ratio |
|---|---|---|---|---|
| slow_hot | 3.047 / 2.086 | 547.8 / 553.0 | -16.58 / -16.64 | 1.89 / 2.13 |
| slow_cold | 3.044 / 2.087 | 547.6 / 552.8 | -16.70 / -16.72 | 2.57 / 3.02 |
| typical | 2.745 / 1.914 | 521.8 / 526.9 | -17.70 / -17.66 | 2.46 / 2.77 |
| fast_cold | 2.482 / 1.770 | 496.3 / 501.4 | -17.58 / -17.42 | 2.89 / 3.25 |

The schematic core gives 1.558 mS, 469.5 fF, -16.35 mS and 2.24 at slow_hot in the same runs. With every added wiring resistor at zero the extracted idle core reads 1.478 mS at slow_hot, so the remaining wiring costs 0.61 mS there. Of that, the spine takes 0.41 mS, the bank unit stacks 0.12 mS, the emitter path 0.06 mS and the base stack 0.01 mS. These ratios are at a fixed band and frequency, so they differ from the conductance bench, which trims the codes and runs at the oscillation frequency.
