# First cut of the sleep mode overstresses the reference

A sleep mode was tried with a new vdig-level pin, bias_en, that turns off the PTAT reference, the bias line driver, the replica gate divider and the bank's dividers, and keeps every npn13G2 alive on a trickle from one high-value feed into vbias. To keep the reference's pmos mirror off in sleep, hv pmos holds pulled its gate line pg and the start-up node ss to vcc. The core's schematic and drawing of that cut were clean in DRC and LVS, and hand decks of the core with the lumped coil gave 0.5 to 1.6 uA of sleep current and 16 to 38 ns from the bias_en edge to 90% of the final amplitude at the five corners.

The stress bench, run on the macro with that core extracted at fast_cold, 1.57 V and vdig 1.26 V, with three new cases (sleep with en high, bias_en falling under a running oscillation, and bias_en rising from sleep with the seeded noise), read the following (`signoff sim signoff/elvnr.toml stress --corner fast_cold`, 2026-12-26, 786 s of CPU for the seven cases).

| Case | Worst npn13G2 VCE (V) | Worst lv MOS pair (V) |
|---|---|---|
| sleep | 1.569, the reference's nx=8 device | under 1.28 |
| bias_en falling | 1.566, the same device | 1.383, a pmos of the output cell's sink-gate mirror; 1.318 on vdig-domain devices of the core |
| bias_en rising | 1.591, the same device, 77 ps after the edge | 1.304 on vdig-domain devices of the core |

The nx=8 device has its collector on pg, so the hold puts the whole of vcc across it while its emitter rests on ground through xrr2, and the edge lifts pg 20 mV above vcc. The output cell had no sleep devices yet, so its sink-gate mirror met the state that the design review's finding on sleep describes.

The same cut gave the planted start-up fault a run that sees it. With the start-up pmos's gate tied to vcc (tests/faults/tail_startup_off.patch, made again for that cut) and the macro woken from sleep by bias_en at typical, the oscillation had not started 60 ns after the edge, and in a 1.5 us run with the tank damped the bias line stayed under 90% of its standby level to the end, where the unpatched cut started in 28.3 ns (hand runs of a wake bench, 2026-12-26). Sleep is the one state from which the reference must start from zero current, so a wake row is where that fault can be caught.

The output cell's sleep devices were then drawn (117 by 133.78 um, 165 devices, DRC clean and LVS matched by `signoff run signoff/elvnr_output.toml` on 2026-12-26), and the macro with both cut cells drew 1.10 uA in sleep at slow_cold and woke in 38.0 ns (sleep bench at slow_cold, hand run of 2026-12-26). In the vcc-first sequence at fast_cold, where vdig and so bias_en stay at 0 while vcc rises, the keep-alive charged the bias line with a time constant of about 5 us, so the bias line driver xmr3, an lv pmos from vcc to vbias, saw 1.420 V from drain to source while vbias was still low, and the reference's nx=8 device again 1.570 V (reference bench at fast_cold, hand run of 2026-12-26).

A second step on the core put an hv nmos cascode, gate on vcc, between pg and the nx=8 device's collector, and a 120 fF cap on the tail logic's enable line. With it the core's own devices stayed within 1.243 V VCE and 1.286 V on any lv pair at fast_cold, slow_cold and fast_hot in the stress cases, and the core's sign-off passed. The macro's stress rows still failed in the output cell: its detector followers, with their collectors on vcc and det and det_ref held near ground by the tester's 1 Mohm, reached 1.525 to 1.550 V VCE in sleep and after the wake edge, and the output sink's gate pair reached 1.366 to 1.437 V (stress bench at those three corners, 2026-12-26).

## What a fix needs

The mirror's gate line must be held a few hundred millivolts under vcc, or the nx=8 device's emitter lifted in sleep, so that no npn13G2 sees more than 1.5 V. The bias_en edges must not lift the vdig-domain gates above 1.3 V. The keep-alive must bring the bias line up within the vcc ramp, or xmr3 must be an hv device. The sleep and wake runs add about a fifth to the CPU time of CI, which a sleep mode must fit within the 12,000 s budget. None of this cut was taken into the macro, which has no sleep mode in this revision.
