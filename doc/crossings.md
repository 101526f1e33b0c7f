# Crossings

The five corners of the lock pair the slow MOS process with slow passives and HBTs at 1.43 V, and the fast process with fast ones at 1.57 V at -40 C and at 1.43 V at 105 C, each with vdig at the matching end of its range. A part can also meet the other combinations: passives of one corner with transistors of the other, each process at the other end of vcc, and vdig at the opposite end from vcc, since the two come from separate regulators. These crossings are run outside CI, once, with the macro's shortest bench and, where a finding of the design review asks for it, with the rows it names.

## Function bench at every crossing

`make crossings` (tools/crossings.py) runs the function deck at each crossing with both drawn cells extracted, with the codes held at band 8, tail code 4 and vtune 0.75 V, and reads its frequency, output peak and common-mode content with the bench's own measurement. In the crossings of passives the resistors and capacitors take the other corner, and the HBTs stay with their transistors. The run of 2026-12-27 on revision 21d5fb7, with the varactor's gate bias from vcc and vdig (doc/results/crossings.txt, extracted core and output cell, two workers, 20.2 minutes with the output and tuning cases below, beside a CI run on two other cores), gave:

| Crossing | MOS | Resistors and capacitors | HBT | vcc (V) | Temperature (C) | vdig (V) | Frequency (GHz) | Output peak (mV) | Common mode (%) |
|---|---|---|---|---|---|---|---|---|---|
| ss with fast passives, cold | ss | bcs | wcs | 1.43 | -40 | 1.14 | 24.409 | 253.6 | 0.427 |
| ss with fast passives, hot | ss | bcs | wcs | 1.43 | 105 | 1.14 | 24.473 | 252.7 | 0.189 |
| ff with slow passives, cold | ff | wcs | bcs | 1.57 | -40 | 1.26 | 23.460 | 248.6 | 0.431 |
| ff with slow passives, hot | ff | wcs | bcs | 1.57 | 105 | 1.26 | 23.606 | 256.3 | 0.220 |
| ss at 1.57 V, cold | ss | wcs | wcs | 1.57 | -40 | 1.26 | 23.239 | 224.8 | 0.463 |
| ss at 1.57 V, hot | ss | wcs | wcs | 1.57 | 105 | 1.26 | 23.320 | 215.6 | 0.197 |
| ff at 1.43 V, cold | ff | bcs | bcs | 1.43 | -40 | 1.14 | 24.665 | 285.0 | 0.393 |
| typical, vdig 1.14 V | tt | typ | typ | 1.5 | 27 | 1.14 | 23.987 | 270.3 | 0.362 |
| typical, vdig 1.26 V | tt | typ | typ | 1.5 | 27 | 1.26 | 23.946 | 274.4 | 0.355 |
| slow_cold, vdig 1.26 V | ss | wcs | wcs | 1.43 | -40 | 1.26 | 23.253 | 207.9 | 0.431 |
| slow_hot, vdig 1.26 V | ss | wcs | wcs | 1.43 | 105 | 1.26 | 23.322 | 200.3 | 0.186 |
| fast_cold, vdig 1.14 V | ff | bcs | bcs | 1.57 | -40 | 1.14 | 24.642 | 309.2 | 0.435 |
| fast_hot, vdig 1.26 V | ff | bcs | bcs | 1.43 | 105 | 1.26 | 24.773 | 305.5 | 0.186 |

Every crossing oscillates with at least 200.3 mV at the output against the 100 mV of function_corners, and its frequency at these fixed codes lies between 23.2 and 24.8 GHz. At typical the output moves by 4.1 mV over vdig's range (270.3 against 274.4 mV), because the replica switch that sets the bias line takes its gate from en, the same level as the legs' switches (doc/failures/output-vdig-replica.md), and the frequency by 41 MHz (23.987 against 23.946 GHz), where it moved 80 MHz with the varactor's gate bias at 0.38 vdig (doc/failures/band-bottom-vcc-vdig.md). The function deck runs at the tolerances of the macro's other decks, because at the default ones its operating point with en low stopped on an off leg at ss_157_hot and ss_bcs_hot. The frequencies of this table are at fixed codes, not at the codes that the trim would pick.

## Output after trim, fast part with slow passives

The same run takes the output bench to the crossing where each drift of a trimmed part's output points down: ff MOS with wcs resistors and capacitors and bcs HBTs, trimmed at 27 C, vcc 1.5 V and vdig 1.2 V with that process, then held at -40 C and vtune 0.2 V, at vcc 1.57 V with vdig 1.14 V and at vcc 1.43 V with vdig at both ends (doc/results/crossings_output.txt). The rows stay in the tool and are judged against the 250 to 400 mV of the output rows.

| Crossing | Trimmed band, tail | Output peak (mV) | Limit (mV) | Status |
|---|---|---|---|---|
| ff with slow passives, -40 C, 1.57 V, vdig 1.14 V, vtune 0.2 V | 3, 4 | 258.2 | 250 to 400 | met |
| ff with slow passives, -40 C, 1.43 V, vdig 1.14 V, vtune 0.2 V | 3, 4 | 240.9 | 250 to 400 | missed |
| ff with slow passives, -40 C, 1.43 V, vdig 1.26 V, vtune 0.2 V | 3, 4 | 241.9 | 250 to 400 | missed |

The two points at 1.43 V are open and listed in signoff/pending. The trim lands this part at 290.5 mV at test conditions against its 315 mV target, and vtune 0.2 V, -40 C and vcc 1.43 V take 8%, 6% and 4% more; three attempts are recorded in doc/failures/output-cold-low-vcc.md.

## Band bottom after trim, fast part at vcc high and vdig low

The same run takes the tuning bench's frequency run to a fast part (ff MOS with bcs passives and HBTs), trimmed at test conditions and held at 105 C, vcc 1.57 V, vdig 1.14 V and vtune 0.2 V, and reads its converged frequency (doc/results/crossings_tuning.txt, doc/frequency-step.md). The row stays in the tool and is judged against the 23.8 GHz that tuning_low allows.

| Crossing | Trimmed band, tail | Frequency at vtune 0.2 V (GHz) | Limit (GHz) | Status |
|---|---|---|---|---|
| ff with fast passives, 105 C, 1.57 V, vdig 1.14 V | 14, 5 | 23.7982 | at most 23.8 | met |

That leaves 1.8 MHz of room. It read 23.8061 GHz with the varactor's gate bias at 0.38 vdig (doc/failures/band-bottom-vcc-vdig.md).

## vdig at the other end from vcc, trimmed

The tuning and conductance benches ran with their trim at the two operating points of the design review's finding on vdig (`signoff sim signoff/elvnr.toml tuning` and `conductance` with `--at vdig=...`, extracted core and output cell, tree of revision f473ea8, 2026-12-26):

| Operating point | Trimmed band, tail | Band (GHz) | Conductance ratio | Same corner, own vdig |
|---|---|---|---|---|
| slow_hot (ss, 1.43 V, 105 C) with vdig 1.26 V | 0, 7 | 23.626 to 24.642 | 1.941 | 23.656 to 24.685, 1.905 |
| fast_cold (ff, 1.57 V, -40 C) with vdig 1.14 V | 14, 5 | 23.467 to 24.680 | 1.805 | 23.423 to 24.626, 1.830 |

The trimmed band covers 23.8 to 24.5 GHz at both, with 117 MHz of room beyond 24.525 GHz at the top of slow_hot. The conductance ratio moves by 0.025 to 0.036 with vdig and is short of 2 at both, as at the corners themselves (signoff/pending). In that revision the varactor's gate bias (0.38 vdig) and the tail switches, against a replica gate at 0.8 vcc, took their level from vdig, so the band moved 30 to 54 MHz and the ratio about 2% over vdig's range. The varactor's gate bias now takes 0.2 vcc plus 0.131 vdig, and these two points were not run again.

## What was not run

Only the function bench ran at the thirteen crossings, the output bench at the three output crossings above, the tuning bench's frequency run at the one tuning crossing, and tuning and conductance at the two vdig points above, so the stress, start-up and trim rows have not been run at the crossings. The tuning and conductance figures of the vdig points come from the tree of revision f473ea8, before the replica switch took its gate from en and before the varactor's gate bias took a share of vcc, and were not run again. The runs of the output bench with its 30 mismatch samples at fast_hot are in doc/design_review.rst.
