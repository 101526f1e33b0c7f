# Trimmed output under 250 mV at -40 C and vcc 1.43 V

A fast part with slow passives (ff MOS, wcs resistors and capacitors, bcs HBTs), trimmed at 27 C, vcc 1.5 V and vdig 1.2 V to band 3 and tail code 4, and held at -40 C, vcc 1.43 V and vtune 0.2 V, drives 240.9 mV into 50 ohm with vdig at 1.14 V and 241.9 mV with vdig at 1.26 V, under the 250 mV of the output rows. At vcc 1.57 V and vdig 1.14 V the same part gives 258.2 mV (output crossings of tools/crossings.py on revision 21d5fb7, both cells extracted, 2026-12-27). The case is not mended and stands in signoff/pending with these figures.

## Cause

The trim aims at 315 mV and, for this part, lands at 290.5 mV at test conditions, because the detector table comes from the typical part and reads this part high (doc/failures/buffer-detector-ff-reading.md), and its next code up would land about 10% higher. From there the drifts add up (hand runs of the output bench's settled run at the part's codes, extracted core, revision 67b8c18):

| Conditions | Output peak (mV) | Base amplitude, differential (mV) | Supply current (mA) |
|---|---|---|---|
| 27 C, 1.5 V, vdig 1.2 V, vtune 0.75 V | 290.5 | 656.5 | 19.79 |
| 27 C, 1.5 V, vdig 1.2 V, vtune 0.2 V | 266.5 | 590.8 | 19.74 |
| -40 C, 1.5 V, vdig 1.2 V, vtune 0.2 V | 251.0 | 558.5 | 15.91 |
| -40 C, 1.43 V, vdig 1.14 V, vtune 0.2 V | 240.5 | 544.6 | 15.21 |
| -40 C, 1.57 V, vdig 1.14 V, vtune 0.2 V | 258.7 | 567.7 | 16.58 |
| -40 C, 1.43 V, vdig 1.14 V, vtune 0.75 V | 259.3 | 607.8 | 15.31 |

vtune 0.2 V costs 8%, -40 C another 6% and vcc 1.43 V another 4% (vdig 1.14 V there moves nothing since the replica change). Of the vcc share, the tail's legs carry 1.6% less current at 1.43 V than at 1.5 V (2.930 against 2.977 mA at code 4, schematic tail alone at -40 C with its emitters held 0.9 V under vcc, a dc sweep), the core's base amplitude falls 2.5%, and the output cell passes 1.7% less of it.

## Attempts

1. The replica switch takes its gate from en (doc/failures/output-vdig-replica.md). That mended vcc 1.57 V with vdig 1.14 V, and the output no longer follows vdig, but at vcc 1.43 V it sits where vdig 1.14 V put it before.
2. Mirrors at a longer length, so that the currents follow vcc less: the reference's xmr1, xmr2 and xmr3 at l=1u with twice the width, and the output cell's sink mirror xmpd and xmpm at l=0.5u with four times the width. The extracted netlists with those device lines changed, not drawn, read 241.8 mV with the reference mirror, 243.7 mV with the sink mirror and 245.0 mV with both at 1.43 V and vdig 1.14 V. Not taken: none reaches 250 mV, and the sink mirror alone moved the fast parts' trim from code 5 to code 4, where fast_hot gave 264.0 mV.
3. A share of the reference's resistor in rsil, whose 3100 ppm/K against rppd's 170 ppm/K makes the tail current rise less from -40 to 105 C. It was run in the extracted netlist with the kit's rsil device in series with a shorter rppd, not drawn, with hand runs of the output bench's trim and settled run at the corners and of the crossings. With a fifth of the 0.72 kohm in rsil and the current at 27 C unchanged (typical read 308.2 mV, as now), the case's part trimmed to code 5 and read 271.3 mV, but slow_hot fell from 301.6 to 290.8 mV, 0.921 tail steps from the target where the row allows 0.5 and held 0.500 on that revision (0.485 in the CI run of revision 21d5fb7), and fast_hot from 291.6 to 281.4 mV. With a tenth in rsil and 3% more current at 27 C the case read 252.8 mV at code 4 and slow_hot held at 303.1 mV, but the fast parts then trimmed to code 4 and fast_hot fell to 265.7 mV, 1.616 steps from the target. These runs kept the trim's output and detector tables of the present circuit, which were not generated again for the changed current. Not taken: the output falls from its level at 27 C towards both ends of temperature, so a temperature law that lifts the cold end lowers the hot one, where slow_hot sits at the edge of its landing and fast_hot's output drops fastest.

The change of the varactor's gate bias that mends the band bottom of a fast part (doc/failures/band-bottom-vcc-vdig.md) moves these figures by at most 1.1 mV (240.5 against 240.5, 241.7 against 241.1 and 257.6 against 258.7 mV before it).

## What would mend it

The case needs about 4% more output at -40 C and 1.43 V without less at 105 C, where slow_hot sits at the edge of its landing, or a trim that lands closer to its target for a fast part, which is the open trim_landing row.
