# Negative conductance short at the hot corner

The conductance bench gave a ratio of 1.613 at slow_hot against the required 2 (band 1, tail code 7, 24.135 GHz, schematic, sign-off run of 2026-12-25). The stage gave -12.87 mS, and the tank lost 7.98 mS, of which the coil took 6.68 mS. The tail current at code 7 falls to 2.94 mA a side at 105 C against 3.61 mA at typical, so gm is well below w(C1 + Ce), and the coil's series resistance has risen by 23% there. The coil was held at 81 pH a side by the fixed capacitance of the bank and varactor.

## Changes in the tank and stage

- The core transistors are Nx=10 instead of Nx=8, the largest single device of the kit's PCell. The lower rb raises the stage's negative conductance by about 5% at typical and 7% at slow_hot, and the steady-state core capacitance rises by a few fF.
- The varactor has ten fingers instead of eleven, the PCell's limit, and its gates are biased at 0.45 vdig.
- The coil is 81.9 pH a side with Q held at 15 at 24.15 GHz, sized so that band 0 of the ss part keeps 0.75% of room at the top for the extracted wiring.

C1 and Ce were also scaled from 13u to 17u squares at slow_hot, with the 4.5 mA stand-in tail described below. With the coil left as it was, the ratio stayed between 2.05 and 2.14. Because the coil's conductance falls as 1/L, a coil resized for the new frequency would give about the same ratio. At a fixed frequency the stage lost about as much negative conductance as the tank lost capacitance when both caps shrank, so C1 and Ce are unchanged (16u and 17u).

## Results with the first reference

Conductance bench, trimmed codes, schematic, 2026-12-25, with the resistor-and-diode reference of the first cut:

| Corner | Tail reference | Band | fosc (GHz) | Stage (mS) | Tank (mS) | Ratio |
|---|---|---|---|---|---|---|
| typical | as built | 7 | 24.111 | -16.834 | 7.274 | 2.314 |
| slow_cold | as built | 1 | 24.241 | -16.691 | 5.437 | 3.070 |
| slow_hot | as built | 1 | 24.133 | -13.595 | 7.930 | 1.714 |
| fast_cold | as built | 14 | 24.107 | -16.877 | 6.502 | 2.596 |
| slow_hot | 4.54 mA at code 7 | 1 | 24.139 | -17.096 | 7.834 | 2.182 |
| slow_hot | 4.95 mA at code 7 | 1 | 24.137 | -17.738 | 7.817 | 2.269 |

The last two rows come from runs in which the reference resistor of the tail (xrref) was shortened from 16u to 9.5u and to 8.5u, as a stand-in for a tail current that rises with temperature. That change is not part of the circuit.

With the tail as built the ratio at slow_hot stays below 2, and the row remains open. A tail that gives about 5 mA a side at code 7 and 105 C brings it above 2.2 with the present tank, and 4.5 mA leaves it at 2.18. The coil takes about 84% of the tank loss at slow_hot, and it can only grow further if the fixed capacitance of the varactor (about 100 fF a side) or of the buffer and detector (about 34 fF) comes down.

## With the PTAT reference

With the PTAT tail reference the code-7 tail current at slow_hot is 3.90 mA a side (operating point of the tail alone, schematic, 2026-12-25). The conductance bench at slow_hot (schematic, 2026-12-25, trim at test conditions picking band 2 and tail code 7, 24.145 GHz) now gives -15.02 mS for the stage against 8.03 mS for the tank, a ratio of 1.871. At 120 mS the stage's gm sits close to w(C1 + Ce), where the negative conductance peaks, so a larger tail current gains little, and the rest of the margin has to come from the tank. The function bench at slow_hot now gives 108.65 mV of output (band 8, tail code 4, schematic, 2026-12-25).

## With the class-AB buffer

The output chain now ends in a single follower with cross-driven class-AB sinks, which shows about -1.05 mS a side at the bases, and the conductance bench counts that in the tank. With the trim picking tail code 6 for the ss part, 5 for tt and 4 for ff, the signoff run of 2026-12-25 (schematic, before the stress runs were lengthened) gives 2.482 at typical, 3.394 at slow_cold, 2.252 at slow_hot and 2.639 at fast_cold, so the row and the margin of 2.2 are met on the schematic. At slow_hot the stage gives -15.27 mS against a tank of 6.78 mS (band 0, tail code 6, 24.107 GHz). Taking the buffer's -1.05 mS out by subtraction (not simulated) would leave a tank near 7.8 mS and a ratio near 1.95, so the margin rests on the buffer.
