# Band bottom rising at fast_hot

The ff part that the trim puts on band 13 and tail code 5 at 27 C covered 23.627 to 24.578 GHz at fast_cold and 23.898 to 24.740 GHz at fast_hot. Its bottom rose 270 MHz and missed 23.8 GHz by 98 MHz, and its range shrank from 951 to 842 MHz. The ss part on band 1 moved 12 MHz at the bottom between slow_cold and slow_hot.

## Temperature against supply

Frequency transients of the whole macro at band 13 and tail code 5 separate temperature, vcc and vdig (runs.frequency, ff, bcs resistors, capacitors and HBTs, extracted core, 2026-12-26). The two sign-off rows are fast_cold and fast_hot, and the other rows change one corner variable at a time.

| Temperature (C) | vcc (V) | vdig (V) | vtune 0.2 V (GHz) | vtune 1.3 V (GHz) |
|---|---|---|---|---|
| -40 | 1.57 | 1.26 | 23.627 | 24.578 |
| -40 | 1.57 | 1.14 | 23.681 | |
| -40 | 1.43 | 1.14 | 23.660 | |
| 27 | 1.57 | 1.26 | 23.738 | |
| 27 | 1.50 | 1.20 | 23.752 | 24.653 |
| 27 | 1.43 | 1.14 | 23.770 | |
| 105 | 1.57 | 1.26 | 23.857 | 24.693 |
| 105 | 1.57 | 1.14 | 23.919 | |
| 105 | 1.43 | 1.26 | 23.833 | |
| 105 | 1.43 | 1.14 | 23.898 | 24.740 |

Temperature alone moves the bottom by 230 to 238 MHz from -40 to 105 C. vdig falling from 1.26 to 1.14 V adds 54 to 65 MHz, and vcc falling from 1.57 to 1.43 V takes 21 MHz off. The low supplies of fast_hot therefore explain only about 40 MHz of the 270 MHz.

## Where the capacitance goes

A small-signal .ac at the bias point points the wrong way. The loaded core at band 13 and vtune 0.2 V reads 543.0 fF a side at fast_cold and 547.0 fF at fast_hot, so it would lower the frequency when hot. At the oscillation amplitude the stage sees a different capacitance, because its transistors are cut off for part of each cycle.

The split below therefore drives the bases from ct with a differential sine at each corner's own frequency and amplitude and takes the fundamental of the drive current as a capacitance and conductance a side (tran at 0.5 ps over 1.5 ns, last 12 periods, extracted core, 2026-12-26). The varactor branch and the stage with its tail are the schematic blocks, and the switched units are the loaded core at band 13 less band 0. The buffer and detector are the loaded core less the core alone. The rest is what remains of the loaded core, which is the wiring, the off units and the bias parts. The method reproduces the transients, since the loaded core reads 606.8 fF against the coil's 606.6 fF at 23.627 GHz, and 590.8 fF against 590.5 fF at 23.898 GHz.

| Part, band 13, vtune 0.2 V | fast_cold (fF) | fast_hot (fF) | Change (fF) | Frequency share (MHz) |
|---|---|---|---|---|
| Stage with tail | 164.8 | 151.6 | -13.3 | +263 |
| Varactor branch | 155.0 | 149.3 | -5.7 | +112 |
| Switched bank units | 86.0 | 83.7 | -2.2 | +44 |
| Buffer and detector | 27.9 | 30.7 | +2.8 | -56 |
| Rest of the loaded core | 173.1 | 175.4 | +2.3 | -45 |
| Loaded core | 606.8 | 590.8 | -16.0 | +318 |
| Coil, as the C it resonates at 24 GHz | 587.9 | 585.5 | -2.4 | -48 |

fast_cold is at 23.627 GHz and 0.592 V differential peak, fast_hot at 23.898 GHz and 0.580 V. A shift of 1 fF a side moves the frequency by about 20 MHz. The coil loses Q when hot, which lowers its resonance, so it takes back 48 MHz. At vtune 1.3 V the same split gives -10.0 fF for the stage, -1.1 fF for the varactor and -2.3 fF for the switched units, which is why the top rises only 162 MHz and the range shrinks.

The small-signal figures of the same parts are kept for reference (.ac at 24 GHz, extracted core for the loaded core and the coil, schematic for the bank alone from benches/bank_ac.sp, the varactor branch and the stage, 2026-12-26).

| Part, .ac at 24 GHz | fast_cold C (fF) | fast_cold G (mS) | fast_hot C (fF) | fast_hot G (mS) |
|---|---|---|---|---|
| Bank alone, code 13, vtune 0.2 V | 328.1 | 2.75 | 321.4 | 3.29 |
| Bank alone, code 0, vtune 0.2 V | 227.8 | 1.51 | 222.8 | 1.38 |
| Loaded core, band 13 less band 0, vtune 0.2 V | 86.0 | 1.93 | 83.8 | 2.63 |
| Varactor branch, vtune 0.2 V | 155.5 | 1.16 | 149.8 | 1.05 |
| Varactor branch, vtune 0.75 V | 130.5 | 0.89 | 125.1 | 0.82 |
| Varactor branch, vtune 1.3 V | 101.2 | 0.66 | 100.1 | 0.65 |
| Stage with tail, tail code 5 | 100.2 | -13.65 | 108.1 | -14.08 |
| Coil | -587.9 | 4.93 | -585.5 | 7.55 |

## Cause

The largest part is the stage. Its capacitance at the oscillation amplitude falls as the emitter current rises, and the PTAT tail carries 3.35 mA a side at code 5 and -40 C but 5.31 mA at 105 C (ff, schematic tail). With the stage driven at 0.59 V and 23.8 GHz, the ff stage reads 165.1 fF at -40 C and code 5, 172.6 fF at 105 C and code 1 (3.23 mA), and 152.1 fF at 105 C and code 5. At equal current the hot stage has 7.5 fF more, and the rise of the current takes 20.5 fF off. The ss stage reads 218.7 and 216.7 fF at code 5 cold and hot, because its capacitance hardly depends on the current. This is why the slow part does not move.

The varactor branch is the second part. Its accumulation capacitance at vtune 0.2 V falls by 4.3 fF from -40 to 105 C at a fixed gate bias, and the gate bias of 0.45 vdig drops from 0.567 to 0.513 V with vdig, which takes another 1.4 fF. The on switches of the bank lose 2.2 fF as their resistance rises, with 0.7 mS more loss at code 13.

## Gate bias alone does not fix it

At vtune 0.2 V the varactor is close to flat accumulation and the branch gains only about 26 fF a volt of gate bias near 0.5 V (fast_hot, .ac of the branch with the gate bias from a source, schematic, 2026-12-26). Recovering the 6 fF that fast_hot needs takes a gate bias of about 0.80 V, 0.29 V above its present level. The same step adds about 10 fF at vtune 1.3 V. A PTAT gate bias of that size would move the slow part's band down by the same amount at slow_hot, whose top had 22 MHz of margin, because every part sees the same temperature. A fixed gate level of 0.54 V in place of 0.45 vdig gains only 0.7 fF at fast_hot and costs slow_hot about as much at its top, where vdig is also 1.14 V.

## Fix

The fix gives the varactor more range and puts more of it below vtune 0.75 V, where the trim reads. The coil comes down so that the trim picks the same bands.

| Cell | Device | Was | Now |
|---|---|---|---|
| elvnr_bank | xvar | sg13_hv_svaricap w=9.74u l=0.3u Nx=10 | l=0.4u |
| elvnr_bank | xcvp, xcvn | cap_cmim 30u by 30u | 40u by 40u |
| elvnr_bank | xrgtop, xrgbot | rppd 55u and 45u, 0.45 vdig | 62u and 38u, 0.38 vdig |
| elvnr_coil | lp, ln | 52.04 pH, 72.9 pH a side | 50.0 pH, 70.0 pH a side |
| elvnr_coil | rp, rn, cw, csp, csn | 0.739 ohm, 4 fF, 6 fF | 0.710 ohm, 3.84 fF, 5.76 fF |

The varactor branch before and after the change reads as follows (.ac at 24 GHz, schematic branch, 2026-12-26). Below is the branch at vtune 0.2 V less 0.75 V, and above is 0.75 V less 1.3 V.

| Corner | Before, 0.2 / 0.75 / 1.3 V (fF) | Below / above (fF) | G at 0.2 V (mS) | After, 0.2 / 0.75 / 1.3 V (fF) | Below / above (fF) | G at 0.2 V (mS) |
|---|---|---|---|---|---|---|
| fast_cold | 155.5 / 130.5 / 101.2 | 25.0 / 29.3 | 1.16 | 199.6 / 157.4 / 122.3 | 42.2 / 35.1 | 1.85 |
| ff at 27 C, 1.5 V | 152.7 / 127.7 / 100.6 | 25.1 / 27.0 | 1.12 | 195.5 / 154.9 / 121.8 | 40.6 / 33.1 | 1.77 |
| fast_hot | 149.8 / 125.1 / 100.1 | 24.7 / 25.0 | 1.05 | 191.3 / 152.5 / 121.4 | 38.8 / 31.2 | 1.60 |
| slow_hot | 146.2 / 123.6 / 100.4 | 22.6 / 23.2 | 1.02 | 184.8 / 149.9 / 121.0 | 34.9 / 28.9 | 1.51 |

The production trim was run again on the changed design at 27 C, 1.5 V and vdig 1.2 V (runs.trimmed_codes, extracted core with the changes, 2026-12-26). It picks band 13 for the ff part, band 1 for the ss part and band 6 for the typical part as before, with predicted band frequencies within 10 MHz of the drawn design's. The tail code becomes 6 for all three, because the larger varactor loses more and the output at code 4 reads lower. Frequency transients at those codes then give the following, with the drawn design at tail code 5 and the changed one at 6 (extracted core with and without the changes, 2026-12-26).

| Corner | Band | Drawn, 0.2 / 1.3 V (GHz) | Changed, 0.2 / 1.3 V (GHz) | Changed, peak at 0.2 / 1.3 V (V) |
|---|---|---|---|---|
| typical | 6 | 23.740 / 24.630 | 23.534 / 24.699 | 0.618 / 0.743 |
| slow_cold | 1 | 23.719 / 24.646 | 23.496 / 24.712 | 0.597 / 0.727 |
| slow_hot | 1 | 23.730 / 24.547 | 23.546 / 24.616 | 0.614 / 0.723 |
| fast_cold | 13 | 23.627 / 24.578 | 23.401 / 24.651 | 0.566 / 0.694 |
| fast_hot | 13 | 23.898 / 24.740 | 23.746 / 24.830 | 0.557 / 0.680 |

The drawn design's peaks at fast_hot were 0.580 and 0.653 V. Every corner now covers 23.8 to 24.5 GHz with at least 54 MHz to spare, which is at fast_hot at the bottom. The range at typical grows from 890 MHz to 1165 MHz, so the kvco grows by about 30%.

Four variants were run on the way, all at tail code 5 with the same runs. The trim offset is the predicted frequency of the ff part's band 13 against the drawn design's.

| Varactor l, coupling plates, gate bias, coil half | Trim offset (MHz) | fast_hot bottom (GHz) | fast_cold top (GHz) | slow_hot top (GHz) |
|---|---|---|---|---|
| 0.3u, 30u, 0.45 vdig, 52.04 pH (drawn) | 0 | 23.898 | 24.578 | 24.547 |
| 0.35u, 40u, 0.45 vdig, 50.48 pH | -4 | 23.832 | 24.671 | 24.654 |
| 0.4u, 40u, 0.40 vdig, 49.75 pH | +21 | 23.777 | 24.705 | 24.679 |
| 0.4u, 40u, 0.38 vdig, 50.0 pH (the fix) | -4 | 23.735 | 24.660 | 24.632 |
| 0.35u, 60u, 0.38 vdig, 50.62 pH | -26 | 23.717 | 24.618 | 24.605 |

The last row loses less, with a fast_hot peak of 0.513 V at code 5 against 0.496 V for the fix, but its plates take more than twice the area of the fix's, and its coil was not centred, which flatters its bottom by about 25 MHz.

## Cost and what was not run

The fix costs about 0.55 mS more varactor loss a side at vtune 0.2 V when hot, 4% more coil loss from the smaller coil and one more tail code at trim, about 10% more tail current. Each coupling plate grows by 700 um2.

The runs above use the extracted netlist of the drawn core with the varactor length, the coupling plates and the gate bias resistors edited by hand. The layout was not changed and not extracted again, so the wiring of the larger plates is missing. The output, detector, conductance ratio, start-up, stress, kvco, band overlap, noise and model benches were not run on the changed design, and nor was the schematic core. The two coil faults in tests/faults were written against the old coil lines and no longer apply.
