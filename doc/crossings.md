# Crossings

The five corners of the lock pair the slow MOS process with slow passives and HBTs at 1.43 V, and the fast process with fast ones at 1.57 V at -40 C and at 1.43 V at 105 C, each with vdig at the matching end of its range. A part can also meet the other combinations: passives of one corner with transistors of the other, each process at the other end of vcc, and vdig at the opposite end from vcc, since the two come from separate regulators. These crossings are run outside CI, once, with the macro's shortest bench and, where a finding of the design review asks for it, with the rows it names.

## Function bench at every crossing

`make crossings` (tools/crossings.py) runs the function deck at each crossing with both drawn cells extracted, with the codes held at band 8, tail code 4 and vtune 0.75 V, and reads its frequency, output peak and common-mode content with the bench's own measurement. In the crossings of passives the resistors and capacitors take the other corner, and the HBTs stay with their transistors. The run of revision c528f93 on 2026-12-26, with the drawn output cell and the coil of 64.3 pH a side (doc/results/crossings.txt, extracted core and output cell, two workers, 6.6 minutes), gave:

| Crossing | MOS | Resistors and capacitors | HBT | vcc (V) | Temperature (C) | vdig (V) | Frequency (GHz) | Output peak (mV) | Common mode (%) |
|---|---|---|---|---|---|---|---|---|---|
| ss with fast passives, cold | ss | bcs | wcs | 1.43 | -40 | 1.14 | 24.404 | 254.0 | 0.428 |
| ss with fast passives, hot | ss | bcs | wcs | 1.43 | 105 | 1.14 | 24.467 | 253.8 | 0.190 |
| ff with slow passives, cold | ff | wcs | bcs | 1.57 | -40 | 1.26 | 23.452 | 249.7 | 0.431 |
| ff with slow passives, hot | ff | wcs | bcs | 1.57 | 105 | 1.26 | 23.598 | 258.2 | 0.220 |
| ss at 1.57 V, cold | ss | wcs | wcs | 1.57 | -40 | 1.26 | 23.232 | 226.4 | 0.463 |
| ss at 1.57 V, hot | ss | wcs | wcs | 1.57 | 105 | 1.26 | 23.313 | 217.8 | 0.199 |
| ff at 1.43 V, cold | ff | bcs | bcs | 1.43 | -40 | 1.14 | 24.660 | 285.3 | 0.393 |
| typical, vdig 1.14 V | tt | typ | typ | 1.5 | 27 | 1.14 | 23.997 | 255.9 | 0.370 |
| typical, vdig 1.26 V | tt | typ | typ | 1.5 | 27 | 1.26 | 23.922 | 289.4 | 0.345 |
| slow_cold, vdig 1.26 V | ss | wcs | wcs | 1.43 | -40 | 1.26 | 23.213 | 236.7 | 0.410 |
| slow_hot, vdig 1.26 V | ss | wcs | wcs | 1.43 | 105 | 1.26 | 23.286 | 229.6 | 0.191 |
| fast_cold, vdig 1.14 V | ff | bcs | bcs | 1.57 | -40 | 1.14 | 24.677 | 283.5 | 0.452 |
| fast_hot, vdig 1.26 V | ff | bcs | bcs | 1.43 | 105 | 1.26 | 24.731 | 332.5 | 0.157 |

Every crossing oscillates with at least 217.8 mV at the output against the 100 mV of function_corners, and its frequency at these fixed codes lies between 23.2 and 24.8 GHz. The output follows vdig by about 33 mV over its range at typical (255.9 against 289.4 mV), because the tail's emitter switches take their gate drive from vdig (doc/design_review.rst). The frequencies of this table are at fixed codes, not at the codes that the trim would pick.

## vdig at the other end from vcc, trimmed

The tuning and conductance benches ran with their trim at the two operating points of the design review's finding on vdig (`signoff sim signoff/elvnr.toml tuning` and `conductance` with `--at vdig=...`, extracted core and output cell, tree of revision f473ea8, 2026-12-26):

| Operating point | Trimmed band, tail | Band (GHz) | Conductance ratio | Same corner, own vdig |
|---|---|---|---|---|
| slow_hot (ss, 1.43 V, 105 C) with vdig 1.26 V | 0, 7 | 23.626 to 24.642 | 1.941 | 23.656 to 24.685, 1.905 |
| fast_cold (ff, 1.57 V, -40 C) with vdig 1.14 V | 14, 5 | 23.467 to 24.680 | 1.805 | 23.423 to 24.626, 1.830 |

The trimmed band covers 23.8 to 24.5 GHz at both, with 117 MHz of room beyond 24.525 GHz at the top of slow_hot. The conductance ratio moves by 0.025 to 0.036 with vdig and is short of 2 at both, as at the corners themselves (signoff/pending). The varactor's gate bias (0.38 vdig) and the tail switches still take their level from vdig, so the band moves 30 to 54 MHz and the ratio about 2% over vdig's range.

## What was not run

Only the function bench ran at the crossings, and tuning and conductance at the two vdig points above, so the stress, start-up, output and trim rows have not been run there. The runs of the output bench with its 30 mismatch samples at fast_hot are in doc/design_review.rst.
