# Extracted core oscillates 6 to 7% low

With the extracted core in place of the schematic core, the macro oscillates well below the schematic. The runs below are frequency runs of the whole macro (trapezoidal at 0.5 ps, start near full swing, tail code 4), once with the schematic core and once with the core netlist from tools/extract_core.py, on 2026-12-25, with the Nx=10 stage, the bank with gate decoupling and the 81.9 pH coil.

| Corner | Band | vtune (V) | Schematic (GHz) | Extracted (GHz) | Change |
|---|---|---|---|---|---|
| typical | 8 | 0.75 | 23.971 | 22.561 | -5.9% |
| typical | 0 | 1.3 | 25.733 | 23.869 | -7.2% |
| slow_cold | 0 | 1.3 | 24.927 | 23.194 | -7.0% |

The highest frequency of the drawn core is then 23.87 GHz at typical and 23.19 GHz at slow_cold, below the 24.5 GHz top of the tuning range, and at slow_cold below its 23.8 GHz bottom as well, so no band trim reaches the range there.

The cause is capacitance that the schematic's estimated wire loads (9 fF on each base, 4 fF on each emitter) leave out. Magic finds 78.0 fF on bp, of which 31.3 fF go to ground and 14.9 fF to emp, and 59.9 fF on emp, of which 20.0 fF go to ground and 9.1 fF to vcc. Most of the base figure is the substrate capacitance of the cap bottom plates that sit on the base net (the two 30 um coupling caps and the 15 unit caps a side), which the cap_cmim model does not carry. The emitter figure comes from the Metal5 emitter sheet, the bottom plate of C1 and the 40 um emp and emn lines down to the legs. Moving those lines from 0.5 to 1.3 um off the vbias line took 1.9 fF off each emitter. Each unit top plate node carries about 4 fF, and the varactor gate nets carry 18.3 fF, most of it on the 51 um Metal3 run to the gate feed resistor.

The layout alone cannot recover this. A shorter varactor gate run, a narrower base spine and a tail placed closer to the emitters would save a few fF a side.

## Re-centring

A smaller coil alone does not re-centre the drawn core. With 49 pH halves (68.6 pH a side) and the bank units unchanged, band 0 of the ss part and band 15 of the ff part read 24.28 and 24.33 GHz at test conditions (frequency runs at tail code 4 and vtune 0.75 V, extracted layout, 2026-12-25), so no single target lies between them. The wiring capacitance is fixed, and the bank's range no longer spans the spread of the cap corner (the cap_cmim value moves 10% between wcs and bcs).

The tank was therefore re-centred in four steps, each taken into the schematics and the drawing:

| Change | Reason |
|---|---|
| C1 and Ce from 16 and 17 um to 14.3 and 15.2 um squares | a fifth less fixed capacitance with the same divider |
| bank unit plates from 2.65 to 3 um, switch from 7 to 10 um | a wider band range |
| xrr2 from 4 to 3.1 um, so the tail gives 4.58 mA a side at code 7 at typical | the lossier tank needs more current for the same swing |
| coil from 58.5 to 52.2 pH halves (73.1 pH a side, Q 15) | centres the bands |

With these, band 0 of the ss part reads 24.341 GHz and band 15 of the ff part 23.961 GHz at test conditions, the trim picks band 1 (ss), 6 (tt) and 13 (ff), and at the corners the trimmed band covers 23.734 to 24.633 GHz (slow_cold), 23.736 to 24.541 (slow_hot), 23.740 to 24.621 (typical) and 23.616 to 24.561 (fast_cold) between vtune 0.2 and 1.3 V (frequency runs at tail code 4, extracted layout, 2026-12-25). The margins to the tuning rows are 40 to 130 MHz. The conductance ratio that this tank leaves is described in doc/failures/extracted-conductance.md.
