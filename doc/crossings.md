# Crossings

The five corners of the lock pair the slow MOS process with slow passives and HBTs at 1.43 V, and the fast process with fast ones at 1.57 V at -40 C and at 1.43 V at 105 C, each with vdig at the matching end of its range. A part can also meet the other combinations: passives of one corner with transistors of the other, each process at the other end of vcc, and vdig at the opposite end from vcc, since the two come from separate regulators. These crossings are run outside CI, once, with the macro's shortest bench and, where a finding of the design review asks for it, with the rows it names.

## Function bench at every crossing

`make crossings` (tools/crossings.py) runs the function deck at each crossing with both drawn cells extracted, with the codes held at band 8, tail code 4 and vtune 0.75 V, and reads its frequency, output peak and common-mode content with the bench's own measurement. In the crossings of passives the resistors and capacitors take the other corner, and the HBTs stay with their transistors. The run of 2026-12-27 on the tree of revision 3d821ef, with the shielded enable lines and the replica switch on en (doc/results/crossings.txt, extracted core and output cell, two workers, 12.4 minutes with the output case below), gave:

| Crossing | MOS | Resistors and capacitors | HBT | vcc (V) | Temperature (C) | vdig (V) | Frequency (GHz) | Output peak (mV) | Common mode (%) |
|---|---|---|---|---|---|---|---|---|---|
| ss with fast passives, cold | ss | bcs | wcs | 1.43 | -40 | 1.14 | 24.404 | 253.2 | 0.428 |
| ss with fast passives, hot | ss | bcs | wcs | 1.43 | 105 | 1.14 | 24.467 | 252.2 | 0.188 |
| ff with slow passives, cold | ff | wcs | bcs | 1.57 | -40 | 1.26 | 23.452 | 248.0 | 0.431 |
| ff with slow passives, hot | ff | wcs | bcs | 1.57 | 105 | 1.26 | 23.598 | 255.7 | 0.220 |
| ss at 1.57 V, cold | ss | wcs | wcs | 1.57 | -40 | 1.26 | 23.232 | 224.3 | 0.463 |
| ss at 1.57 V, hot | ss | wcs | wcs | 1.57 | 105 | 1.26 | 23.312 | 215.1 | 0.196 |
| ff at 1.43 V, cold | ff | bcs | bcs | 1.43 | -40 | 1.14 | 24.660 | 284.5 | 0.393 |
| typical, vdig 1.14 V | tt | typ | typ | 1.5 | 27 | 1.14 | 23.999 | 270.3 | 0.362 |
| typical, vdig 1.26 V | tt | typ | typ | 1.5 | 27 | 1.26 | 23.919 | 273.3 | 0.354 |
| slow_cold, vdig 1.26 V | ss | wcs | wcs | 1.43 | -40 | 1.26 | 23.209 | 207.0 | 0.431 |
| slow_hot, vdig 1.26 V | ss | wcs | wcs | 1.43 | 105 | 1.26 | 23.284 | 199.1 | 0.185 |
| fast_cold, vdig 1.14 V | ff | bcs | bcs | 1.57 | -40 | 1.14 | 24.680 | 309.9 | 0.434 |
| fast_hot, vdig 1.26 V | ff | bcs | bcs | 1.43 | 105 | 1.26 | 24.728 | 303.5 | 0.186 |

Every crossing oscillates with at least 199.1 mV at the output against the 100 mV of function_corners, and its frequency at these fixed codes lies between 23.2 and 24.8 GHz. At typical the output moves by 3.0 mV over vdig's range (270.3 against 273.3 mV), because the replica switch that sets the bias line takes its gate from en, the same level as the legs' switches (doc/failures/output-vdig-replica.md). The frequencies of this table are at fixed codes, not at the codes that the trim would pick.

## Output after trim, fast part with slow passives

The same run takes the output bench to the crossing where each drift of a trimmed part's output points down: ff MOS with wcs resistors and capacitors and bcs HBTs, trimmed at 27 C, vcc 1.5 V and vdig 1.2 V with that process, then held at -40 C, vcc 1.57 V, vdig 1.14 V and vtune 0.2 V (doc/results/crossings_output.txt). The row stays in the tool and is judged against the 250 to 400 mV of the output rows.

| Crossing | Trimmed band, tail | Output peak (mV) | Limit (mV) | Status |
|---|---|---|---|---|
| ff with slow passives, -40 C, 1.57 V, vdig 1.14 V, vtune 0.2 V | 3, 4 | 258.7 | 250 to 400 | met |

## vdig at the other end from vcc, trimmed

The tuning and conductance benches ran with their trim at the two operating points of the design review's finding on vdig (`signoff sim signoff/elvnr.toml tuning` and `conductance` with `--at vdig=...`, extracted core and output cell, tree of revision f473ea8, 2026-12-26):

| Operating point | Trimmed band, tail | Band (GHz) | Conductance ratio | Same corner, own vdig |
|---|---|---|---|---|
| slow_hot (ss, 1.43 V, 105 C) with vdig 1.26 V | 0, 7 | 23.626 to 24.642 | 1.941 | 23.656 to 24.685, 1.905 |
| fast_cold (ff, 1.57 V, -40 C) with vdig 1.14 V | 14, 5 | 23.467 to 24.680 | 1.805 | 23.423 to 24.626, 1.830 |

The trimmed band covers 23.8 to 24.5 GHz at both, with 117 MHz of room beyond 24.525 GHz at the top of slow_hot. The conductance ratio moves by 0.025 to 0.036 with vdig and is short of 2 at both, as at the corners themselves (signoff/pending). In that revision the varactor's gate bias (0.38 vdig) and the tail switches, against a replica gate at 0.8 vcc, took their level from vdig, so the band moved 30 to 54 MHz and the ratio about 2% over vdig's range. The varactor's gate bias still follows vdig.

## What was not run

Only the function bench ran at the thirteen crossings, the output bench at the one crossing above, and tuning and conductance at the two vdig points above, so the stress, start-up and trim rows have not been run at the crossings. The tuning and conductance figures of the vdig points come from the tree of revision f473ea8, before the replica switch took its gate from en, and were not run again. The runs of the output bench with its 30 mismatch samples at fast_hot are in doc/design_review.rst.
