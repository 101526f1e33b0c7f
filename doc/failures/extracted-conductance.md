# Conductance ratio short on the extracted core

With the macro on the extracted core, the conductance bench gives 1.958 at typical, 1.916 at slow_hot and 1.898 at fast_cold against the required 2, and 2.705 at slow_cold (trimmed codes, tail-off split, signoff run of 2026-12-25 in the working tree). On the schematic core the same rows read 2.48, 2.25 and 2.64.

| Corner | Band, tail | Stage (mS) | Idle core (mS) | Tank (mS) | Ratio |
|---|---|---|---|---|---|
| typical | 6, 5 | -16.244 | 3.221 | 8.295 | 1.958 |
| slow_cold | 1, 6 | -16.507 | 2.311 | 6.103 | 2.705 |
| slow_hot | 1, 6 | -16.682 | 2.343 | 8.704 | 1.916 |
| fast_cold | 13, 5 | -15.054 | 3.658 | 7.932 | 1.898 |

The coil takes most of the tank loss. Magic finds about 88 fF on each base and 60 fF on each emitter, against the 9 and 4 fF that the schematic once estimated, so the coil had to come down from 81.9 to 73.1 pH a side to keep the band, and its loss rose as 1/L at the same Q. At slow_hot the coil alone loses about 7.5 mS of the 8.7 mS. The stage's negative conductance saturates near -17 mS: at slow_hot and band 1 it reads -16.13, -16.70 and -17.19 mS at tail codes 5, 6 and 7 (small-signal .ac at 24.15 GHz), because Cpi grows with gm.

## Attempts

1. Coil alone. 49 pH halves with the first bank and stage: ratio 1.39 to 1.50 at slow_hot (conductance bench by hand, extracted layout before the spine was widened), and the trim ran out of tail codes because the swing fell with the tank resistance.
2. Wiring, caps, units and current together (the present design): the spine and emitter wiring three times lower in resistance (idle core at slow_hot, band 0, from 3.05 to 1.98 mS), C1 and Ce a fifth smaller, 3 um bank units, 30% more tail current and a 73.1 pH coil. This gives the figures above.
3. A larger share of the base swing across the base-emitter junction (C1 and Ce of 12.8 and 17 um, and of 12 and 18 um, on the present drawing, by editing the extracted netlist). At fixed codes the ratio fell to 1.73 and 1.64 at slow_hot (tail 5, small-signal .ac at 24.15 GHz), and the ss part then needed more than tail code 7 to reach 315 mV (307.8 mV at code 7, settled run at test conditions), so the DAC has no room for it.
4. The buffer's share. Its cross-coupled sinks give the buffer a negative input conductance, set by the 15 ohm base stoppers, which the conductance bench counts against the tank loss. With the stoppers widened to 3 ohm (rppd w=40u l=0.2u, in a copy of the tree) the conductance bench read 1.979 at typical (band 6, tail 5), 1.996 at slow_hot (band 0, tail 5) and 1.959 at fast_cold (band 12, tail 5) (2026-12-25, extracted core, with the trim on the unchanged output table), against 1.958, 1.917 and 1.898. The tank loss fell by only about 0.1 to 0.2 mS, so this does not close the row either, and it was not kept.

5. Larger stage, larger tank. C1 and Ce at twice their size, the tail at 1.63 times its current, and the bank and varactor grown so that the band plan still spans the process spread, with a 48.2 pH coil, drawn and extracted (doc/model.md, attempt on the drawn core). At tail code 5 it read 2.10 at typical, 2.48 at slow_cold, 1.76 at slow_hot, 2.31 at fast_cold and 1.67 at fast_hot (small-signal .ac of the extracted core, 2026-12-26). The tank's capacitance grew by half, so the coil's loss grew with it, and slow_hot fell. It also cost about 6 mA at code 7, and it was not kept.

The ratio can only rise with less fixed capacitance on the tank, so that the coil can grow back toward the 100 to 120 pH of the plan. The largest parts are the off capacitance of the bank (about 5 fF a unit a side, 75 fF at band 0), the varactor path and the substrate capacitance of the wiring (34 fF to ground on each base). This stays open.
