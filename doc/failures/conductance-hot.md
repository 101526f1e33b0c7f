# Negative conductance short at the hot corner

The conductance bench gives a ratio of 1.613 at slow_hot against the required 2 (band 1, tail code 7, 24.135 GHz, schematic, trim at test conditions). The stage gives -12.87 mS, and the tank loses 7.98 mS, of which the coil takes 6.68 mS and the bank, varactor, buffer and detector 1.31 mS. The same bench gives 2.26 at typical (-16.16 against 7.15 mS), 2.86 at slow_cold and 2.60 at fast_cold.

Two causes add up at the hot corner.

- The tail current at code 7 falls to 2.94 mA at slow_hot, against 3.61 mA at typical (an operating point of the tail alone with its legs held at 0.6 V, schematic). With VT at 32.6 mV the stage's gm is then about 90 mS, below the 122 mS of w(C1 + Ce) at which the negative conductance peaks. A tail current that rose with temperature would recover part of this. The core model puts the gain from 2.9 to 4 mA at about 10%.
- The coil is 81 pH a side, where the budget assumed 110 pH, because the bank and varactor hold more fixed capacitance than planned (doc/bank.md, doc/failures/bank-floor-and-loss.md). With Q held at 15, the coil's conductance scales as 1/L, so it is 5.4 mS at typical and 6.7 mS at 105 C, where its series resistance has risen by 23%.

The ratio at slow_hot needs the stage at about 16 mS and the tank at about 8 mS, or the tank near 6.4 mS. Both need the floor of the bank and varactor to come down towards the budget, so that the coil can grow, together with a tail current that tracks temperature. This is open. The same weakness leaves 55.3 mV of output at slow_hot in the function bench (band 8, tail code 4), against a limit of 100 mV.

With the PTAT tail reference the code-7 tail current at slow_hot is 3.90 mA a side (operating point of the tail alone, schematic, 2026-12-25). The conductance bench at slow_hot (schematic, 2026-12-25, trim at test conditions picking band 2 and tail code 7, 24.145 GHz) now gives -15.02 mS for the stage against 8.03 mS for the tank, a ratio of 1.871. At 120 mS the stage's gm sits close to w(C1 + Ce), where the negative conductance peaks, so a larger tail current gains little, and the rest of the margin has to come from the tank. The function bench at slow_hot now gives 108.65 mV of output (band 8, tail code 4, schematic, 2026-12-25).
