# Pushing, pulling and second harmonic

A radar designer who puts elvnr in front of a PLL reads three figures before the tuning curves: how far the frequency moves with the supply, how far it moves with the load on out, and how much second harmonic out carries into 50 ohm. Each is a stretch row of signoff/elvnr.toml, printed at every corner and gating nothing.

| Row | Figure | Bench | Goal |
|---|---|---|---|
| pushing | frequency change over vcc from 1.43 to 1.57 V at the corner's temperature, vtune 0.75 V, magnitude in MHz/V with its sign printed beside it | pushing | at most 100 MHz/V |
| pulling | peak-to-peak frequency over 25, 100, 40+j30 and 40-j30 ohm at out, vtune 0.75 V, in MHz | pulling | at most 20 MHz |
| second_harmonic | second harmonic at out into 50 ohm over the fundamental, in dBc | output | at most -20 dBc |

## How the benches take them

Every figure is taken at the codes of the production trim. Each bench runs the trim at 27 C, 1.5 V and vdig 1.2 V with the corner's process, as the other benches do, and holds the codes at the corner. The frequencies come from the project's frequency runs, which start from a charge kick at the macro's bias point, integrate by the trapezoidal rule at 0.5 ps, settle for 0.75 ns and measure the differential base voltage over 0.5 ns (elvnr/runs.py, doc/frequency-step.md).

The pushing bench (benches/pushing.py) makes one frequency run at vcc 1.43 V and one at 1.57 V, with vdig and the temperature at the corner's values, and prints the slope between them. Where the corner's own vcc is one of the two, the run is the conductance bench's run at 50 ohm under the same name, so a whole sign-off simulates it once.

The pulling bench (benches/pulling.py) makes one frequency run with each load on out and prints their spread. The reactive loads are 40 ohm with a series inductor of 197.7 pH or a series capacitor of 219.7 fF, which are 30 ohm at 24.15 GHz. out is ac-coupled on chip, so the capacitive load also has 100 kohm from out to ground, which moves it by 0.05%. At each load's frequency the bench then takes the conductance ratio as the conductance bench does, with the same .ac runs of the core with its tail on and off, the coil, and everything on the tank nodes with that load on out, and prints the least of the four. It also prints the frequency into 50 ohm, from the conductance bench's run.

The output bench reads the second harmonic from its own settled run into 50 ohm (8 ns, trapezoidal at 2 ps). Over the whole periods of the last nanosecond, about 24 of them, it takes the fundamental from the rising crossings of v(out) and fits DC and the first six harmonics to the samples by least squares (elvnr/measure.py, harmonic_dbc). The harmonic costs no simulation.

The macro's instance and its 50 ohm load are written once, as MACRO_INSTANCE and OUTPUT_LOAD in elvnr/spice.py, for every deck that elvnr/spice.py and elvnr/runs.py write. macro_deck and runs.loaded_core take another load on out as lines of elements.

## Results

Every figure below comes from `signoff sim signoff/elvnr.toml BENCH --corner CORNER` of the output (with `--samples 0`), pushing and pulling benches at each corner, on revision bf9ed91 on 2026-12-26. They come from the transistors with both cells extracted, the core and the output cell, and the coil as its lumped model. The whole `signoff run` was not made then; the CI run of revision 9b95b77 (`.ci/run` on a clean clone, 2026-12-26) printed the same pushing, pulling and second-harmonic figures at every corner.

Two changes came after that record. The replica switch that sets the bias line takes its gate from en in place of 0.8 vcc (doc/failures/output-vdig-replica.md), so the tail current no longer falls as vcc rises against a fixed vdig, and the varactor's gate bias takes 0.2 vcc plus 0.131 vdig in place of 0.38 vdig (doc/failures/band-bottom-vcc-vdig.md), so a rise of vcc lifts the gate against the well and lowers the frequency. The CI run of revision 1d4a476 (2026-12-27) reads pushing of 93.5, 130.4, 56.1, 139.9 and 49.7 MHz/V at typical, slow_cold, slow_hot, fast_cold and fast_hot, with the frequency falling as vcc rises at every corner, and pulling and the second harmonic within 0.2 MHz and 0.3 dB of the table below. The CI run of revision 21d5fb7 (2026-12-27), with Ce moved 0.4 um out from the emitter strap (doc/layout.md), reads 93.3, 130.2, 56.0, 139.8 and 49.4 MHz/V, and pulling and the second harmonic within 0.4 MHz and 0.4 dB of the table below. The table is the record of revision bf9ed91.

| Corner | Band, tail | 1.43 V (GHz) | 1.57 V (GHz) | Pushing (MHz/V) | Sign | Pulling (MHz) | Least conductance ratio | Second harmonic (dBc) |
|---|---|---|---|---|---|---|---|---|
| typical | 6, 5 | 24.14731 | 24.16628 | 135.5 | rises with vcc | 115.2 | 1.831 | -25.18 |
| slow_cold | 0, 7 | 24.26710 | 24.28127 | 101.3 | rises with vcc | 113.1 | 2.600 | -14.99 |
| slow_hot | 0, 7 | 24.20999 | 24.23791 | 199.4 | rises with vcc | 115.9 | 1.839 | -20.69 |
| fast_cold | 14, 5 | 24.04898 | 24.06334 | 102.6 | rises with vcc | 102.7 | 1.786 | -24.41 |
| fast_hot | 14, 5 | 24.32497 | 24.34352 | 132.5 | rises with vcc | 110.2 | 1.337 | -38.57 |

The pulling bench at each load, as the shift from 50 ohm and the conductance ratio at that load's frequency (same runs):

| Corner | 50 ohm (GHz) | 25 ohm (MHz) | 100 ohm (MHz) | 40+j30 ohm (MHz) | 40-j30 ohm (MHz) | Ratios at 25, 100, 40+j30, 40-j30 ohm |
|---|---|---|---|---|---|---|
| typical | 24.15780 | -28.2 | +9.3 | +57.8 | -57.4 | 1.842, 1.914, 1.831, 1.947 |
| slow_cold | 24.26710 | -23.5 | +7.2 | +63.0 | -50.1 | 2.600, 2.781, 2.603, 2.841 |
| slow_hot | 24.20999 | -19.5 | +7.1 | +62.6 | -53.2 | 1.839, 1.956, 1.855, 1.979 |
| fast_cold | 24.06334 | -28.5 | +8.0 | +48.9 | -53.8 | 1.809, 1.847, 1.786, 1.880 |
| fast_hot | 24.32497 | -22.4 | +8.2 | +56.9 | -53.3 | 1.345, 1.376, 1.337, 1.393 |

The next table gives the CPU time of each bench run (user plus sys, /usr/bin/time), one bench at a time with at most one other run beside it. Each corner's output bench ran first, so the trim runs of the pushing and pulling benches were taken from build/runs, as they are in a whole sign-off.

| Bench | typical | slow_cold | slow_hot | fast_cold | fast_hot | Sum (s) |
|---|---|---|---|---|---|---|
| pushing | 14.2 | 18.5 | 12.9 | 16.9 | 13.9 | 76.4 |
| pulling | 37.0 | 38.0 | 31.2 | 34.8 | 29.0 | 170.0 |

The two benches add at most 246 s of CPU to a whole sign-off at the five corners. One frequency run at 50 ohm a corner, about 7 s, is the conductance bench's and is made once, so the added time is nearer 210 s. The harmonic adds no run to the output bench.

### Checks of the reading

| Check | Corner | Bench figure | Check figure |
|---|---|---|---|
| pushing, runs settled for 5 ns and measured over 1 ns | fast_cold | 102.6 MHz/V | 106.5 MHz/V |
| pushing, the same | slow_hot | 199.4 MHz/V | 193.2 MHz/V |
| pulling, the same | typical | 115.2 MHz | 127.5 MHz |
| pulling, the same | fast_hot | 110.2 MHz | 117.4 MHz |
| second harmonic, output run at 1 ps and at 0.5 ps | typical | -25.18 dBc | -25.22 and -25.23 dBc |

These were hand runs of the same decks through elvnr/runs.py on 2026-12-26, with the cells and header of the sign-off runs above. Pushing holds within 6.2 MHz/V. The frequency of a kick-started run still falls by 6 to 23 MHz between the bench's window and a window at 5 ns, and not by the same amount at every load, so the bench reads pulling 6 to 10% low. Both goals are missed by far more than that.

## Where the goals are missed

Pulling misses its goal by a factor of 5 to 6 at every corner. Only the output follower xqp lies between bp and out, and at 24 GHz its current gain is small, so the load reaches the base. At the bias point at typical the four loads change the capacitance on bp by -1.8 to +3.0 fF and its conductance by -0.34 to +0.29 mS against 50 ohm (.ac of the core with the output cell and each load, at 24.158 GHz). The inductive load raises the frequency by 49 to 63 MHz and the capacitive one lowers it by 50 to 57 MHz. The conductance ratio moves with the load as well, and at fast_hot its least value over the four loads is 1.337. Meeting 20 MHz takes an output path that isolates the base from out, which this revision does not have.

Pushing now meets its goal at typical, slow_hot and fast_hot and misses it by 30 and 40% at slow_cold and fast_cold, with the frequency falling as vcc rises (CI run of revision 1d4a476). The rest of this paragraph is the analysis of revision bf9ed91, where it missed at every corner, by 1 to 3% at slow_cold and fast_cold and by a factor of 2 at slow_hot, and the frequency rose with vcc everywhere. The base level follows vcc to within a millivolt, while several junctions on the tank keep one end at a level that does not. The follower base of the output cell sits on vrep, which the clamp holds 30 to 44 mV under vcc at 1.43 V and 68 to 94 mV under it at 1.57 V, so the collector-base voltage of xqp grows by 28 to 64 mV (operating points of the pushing runs at typical, slow_hot and fast_cold). The varactor and the bank took their bias from vdig and vtune, which these runs hold. At the bias point, the capacitance that the output cell puts on bp falls by 0.41 to 0.63 fF from 1.43 to 1.57 V, and that of the core with its tail off, which holds the stage's junctions, the bank and the varactor, falls by 0.20 to 0.33 fF (.ac at fast_cold, typical and slow_hot). Against about 600 fF a side, together they account for about 89, 111 and 137 MHz/V of the 103, 136 and 199 MHz/V measured there. The stage's own small-signal capacitance at the bias point rises by 3 to 4 fF with vcc, but it follows the bias-point gm, which the oscillation replaces with the large-signal Gm that the tank's loss sets (doc/model.md), so it is left out of that sum. The base amplitude falls by 5 to 6% from 1.43 to 1.57 V, which runs at tail codes 4 to 6 put at about 2 MHz of the 19 MHz at typical. The varactor's gate now takes a fifth of vcc, sized for the band bottom at vtune 0.2 V, and at vtune 0.75 V it outweighs these junctions, so the frequency falls as vcc rises (pushing bench).

The second harmonic meets its goal at four corners and misses it at slow_cold, at -14.99 dBc. There the ss part runs at tail code 7, and the output's falling edge, which the class-AB sink drives, takes 12.5 ps from 80 to 20% of the swing against 7.3 ps for the rising edge that the follower drives, so out leans like a sawtooth. The harmonic follows that lean at every corner. In the last nanosecond of the output runs above the edges take 8.7 and 10.2 ps at typical, with -25.18 dBc, and 8.7 and 8.6 ps at fast_hot, with -38.57 dBc. The bases carry only -27 to -30 dBc of second harmonic each at every corner (the 50 ohm frequency runs of the pulling bench), so most of it at slow_cold comes from the buffer's sink. slow_hot meets the goal by 0.7 dB.

The notes doc/failures/pulling-one-follower.md, doc/failures/pushing-junctions.md and doc/failures/second-harmonic-slow-cold.md hold the runs behind each miss.
