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

Base wiring runs on a 4 um TopMetal2 spine at x = -10.6 to -6.6 um (mirrored on the right), which joins the coil pin at the top edge, the bottom plates of the bank and coupling caps and, through a stacked via band over the whole base bar, the base of Q1. The emitter bar of Q1 is stacked up to Metal5, which runs straight down into the bottom plate of C1, and reaches the top plate of Ce through a TopVia1 row. The bank units are ordered 3, 2, 3, 1, 3, 2, 3, 0, 3, 2, 3, 1, 3, 2, 3 from the bottom, so every bit is centred on the middle row. Each unit cap reaches its switch through one TopVia1 and 2 by 2 arrays of Via4 to Via1.

The gate decoupling caps of a bit share one TopMetal1 plate, which reaches the bit's gate track through a TopVia1 island beside the spine and a Metal4 link. Each side holds four caps of bit 3, two of bit 2 and one of bit 1. The single cap of bit 0 sits on the left, and a dummy cap with both plates on ground takes its place on the right, so that the two base nets see the same surroundings.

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

Magic cannot extract the svaricap, so the configuration names the project's own netlist, build/extracted_own/elvnr_core.spice, which `make extract` builds with tools/extract_core.py. The tool extracts a copy of the layout without the varactor against the schematics without it, keeps every wiring capacitance that Magic finds, puts the varactor back at the size the layout drew, and splits the tank nets to add the series resistance of the drawn wiring. Sheet and via resistances are the typical values of the extraction section of the kit's Magic technology file. Only the TopMetal2 spine is counted along the base wiring. The Metal5 and TopMetal1 under it in the bank column would lower the two spine figures, so they are upper bounds.

| Resistance | Between | Value (ohm) |
|---|---|---|
| coil pin | bp pin and the coupling caps | 0.056 |
| spine | coupling caps and the bank units | 0.149 |
| spine | bank units and the stage base band | 0.188 |
| base stack | base band and the base bar of Q1 | 0.458 |
| emitter | emitter bar of Q1 and the bottom plate of C1 | 0.257 |
| Ce feed | bottom plate of C1 and the top plate of Ce | 0.143 |
| bank unit | unit cap top plate and its switch | 11.79 |

The values are the same on both sides. The unit stack adds about 10% to the 115 ohm of an on switch.

The extracted wiring capacitance is larger than the estimated wire loads of the schematic, mostly because the bottom plates of the bank and coupling caps sit on the base net. The sums below include every capacitance to the net.

| Net | Extracted (fF) | Of which to ground (fF) | Estimated load in the schematic (fF) |
|---|---|---|---|
| bp | 78.0 | 31.3 | 9 |
| bn | 77.3 | 31.5 | 9 |
| emp (emn alike) | 59.9 | 20.0 | 4 |
| vbias | 45.7 | 18.7 | 10 |

Of the emp figure, 14.9 fF lies between bp and emp and adds to C1, and 9.1 fF goes to vcc and adds to Ce. With this capacitance the macro oscillates 6 to 7% below the schematic, which takes the top of the tuning range below 24.5 GHz (doc/failures/layout-tank-capacitance.md).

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
