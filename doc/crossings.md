# Crossings

The five corners of the lock pair the slow MOS process with slow passives and HBTs at 1.43 V, and the fast process with fast ones at 1.57 V at -40 C and at 1.43 V at 105 C, each with vdig at the matching end of its range. A part can also meet the other combinations: passives of one corner with transistors of the other, each process at the other end of vcc, and vdig at the opposite end from vcc, since the two come from separate regulators. These crossings are run outside CI, once, with the macro's shortest bench and, where a finding of the design review asks for it, with the rows it names.

## Function bench at every crossing

`make crossings` (tools/crossings.py) runs the function deck at each crossing on the extracted core, with the codes held at band 8, tail code 4 and vtune 0.75 V, and reads its frequency, output peak and common-mode content with the bench's own measurement. In the crossings of passives the resistors and capacitors take the other corner, and the HBTs stay with their transistors. The run of 2026-12-26 (doc/results/crossings.txt, extracted core, two workers, 5.1 minutes) gave:

| Crossing | MOS | Resistors and capacitors | HBT | vcc (V) | Temperature (C) | vdig (V) | Frequency (GHz) | Output peak (mV) | Common mode (%) |
|---|---|---|---|---|---|---|---|---|---|
| ss with fast passives, cold | ss | bcs | wcs | 1.43 | -40 | 1.14 | 24.469 | 263.9 | 0.256 |
| ss with fast passives, hot | ss | bcs | wcs | 1.43 | 105 | 1.14 | 24.529 | 264.8 | 0.163 |
| ff with slow passives, cold | ff | wcs | bcs | 1.57 | -40 | 1.26 | 23.457 | 253.1 | 0.264 |
| ff with slow passives, hot | ff | wcs | bcs | 1.57 | 105 | 1.26 | 23.600 | 264.6 | 0.118 |
| ss at 1.57 V, cold | ss | wcs | wcs | 1.57 | -40 | 1.26 | 23.239 | 230.8 | 0.317 |
| ss at 1.57 V, hot | ss | wcs | wcs | 1.57 | 105 | 1.26 | 23.317 | 223.8 | 0.182 |
| ff at 1.43 V, cold | ff | bcs | bcs | 1.43 | -40 | 1.14 | 24.726 | 294.4 | 0.202 |
| typical, vdig 1.14 V | tt | typ | typ | 1.5 | 27 | 1.14 | 24.032 | 262.2 | 0.214 |
| typical, vdig 1.26 V | tt | typ | typ | 1.5 | 27 | 1.26 | 23.955 | 297.5 | 0.195 |
| slow_cold, vdig 1.26 V | ss | wcs | wcs | 1.43 | -40 | 1.26 | 23.219 | 242.8 | 0.276 |
| slow_hot, vdig 1.26 V | ss | wcs | wcs | 1.43 | 105 | 1.26 | 23.290 | 237.6 | 0.207 |
| fast_cold, vdig 1.14 V | ff | bcs | bcs | 1.57 | -40 | 1.14 | 24.745 | 290.8 | 0.255 |
| fast_hot, vdig 1.26 V | ff | bcs | bcs | 1.43 | 105 | 1.26 | 24.789 | 345.5 | 0.119 |

Every crossing oscillates with at least 223.8 mV at the output against the 100 mV of function_corners, and its frequency at these fixed codes lies between 23.2 and 24.8 GHz. The output follows vdig by about 35 mV over its range at typical (262.2 against 297.5 mV), because the tail's emitter switches take their gate drive from vdig (doc/design_review.rst). The frequencies of this table are at fixed codes, not at the codes that the trim would pick.

## vdig at the other end from vcc, trimmed

The tuning and conductance benches ran with their trim at the two operating points of the design review's finding on vdig (`signoff sim signoff/elvnr.toml tuning conductance` with `--at vdig`, extracted core, 2026-12-26):

| Operating point | Trimmed band, tail | Band (GHz) | Conductance ratio | Same corner, own vdig |
|---|---|---|---|---|
| slow_hot (ss, 1.43 V, 105 C) with vdig 1.26 V | 1, 6 | 23.531 to 24.567 | 1.848 | 23.565 to 24.611, 1.799 |
| fast_cold (ff, 1.57 V, -40 C) with vdig 1.14 V | 14, 4 | 23.489 to 24.749 | 1.783 | 23.444 to 24.696, 1.817 |

The trimmed band covers 23.8 to 24.5 GHz at both, with 42 MHz of room beyond 24.525 GHz at the top of slow_hot. The conductance ratio moves by 0.03 to 0.05 with vdig and is short of 2 at both, as at the corners themselves (signoff/pending). The varactor's gate bias (0.38 vdig) and the tail switches still take their level from vdig, so the band moves about 40 MHz and the ratio a few percent over vdig's range.

## What was not run

Only the function bench ran at the crossings, so the stress, start-up, output and trim rows have not been run there. The runs of the output bench with its 30 mismatch samples at fast_hot are in doc/design_review.rst.
