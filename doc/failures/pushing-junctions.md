# Pushing from junctions that do not follow vcc

The pushing row reads 101.3 to 199.4 MHz/V at the five corners against a goal of 100 MHz/V, with the frequency rising with vcc at every corner (pushing bench, `signoff sim` at each corner, revision bf9ed91, extracted core and output cell, 2026-12-26). Runs settled for 5 ns read 106.5 MHz/V at fast_cold and 193.2 MHz/V at slow_hot, within 6.2 MHz/V of the bench.

## Cause

The bases follow vcc to within a millivolt, but several junctions on the tank have their other end on a level that does not. vrep, on which the output follower's base sits, is 30 to 44 mV under vcc at 1.43 V and 68 to 94 mV under it at 1.57 V, so the collector-base voltage of xqp grows by 28 to 64 mV. The varactor and the bank take their bias from vdig and vtune, which the pushing runs hold.

Side admittance of bp at the bias point, 1.43 against 1.57 V (.ac at the 50 ohm frequency, trimmed codes, hand runs through elvnr/runs.py with the sign-off's cells):

| Corner | Output cell (fF) | Core with its tail off (fF) | Stage with its tail (fF) | From the first two (MHz/V) | Pushing bench (MHz/V) |
|---|---|---|---|---|---|
| typical | -0.52 | -0.25 | +4.07 | 111 | 135.5 |
| slow_hot | -0.63 | -0.33 | +3.53 | 137 | 199.4 |
| fast_cold | -0.41 | -0.20 | +3.24 | 89 | 102.6 |

The stage's small-signal capacitance follows the bias-point gm, which the oscillation replaces with the large-signal Gm that the tank's loss sets, so it is left out of the sum. The differential base amplitude falls by 5 to 6% from 1.43 to 1.57 V. Frequency runs at tail codes 4, 5 and 6 at typical put that at about 2 MHz of the 19 MHz between the two supplies.

## Fix

None in this revision. A clamp that holds vrep at a fixed distance under vcc would remove most of the output cell's share, but the clamp is what keeps outi under 1.3 V at 1.57 V (doc/failures/buffer-lean.md), so it is a change of the output cell with its stress rows run again.
