# Coarser gear step in the kvco bench

To shorten the kvco bench, its 112 runs a corner were tried with gear at 2 ps, settling for 1 ns and measuring over 0.5 ns (typical, extracted core, hand run of all bands of 2026-12-26). The ratios came out at 0.696 and 1.475 against 0.938 and 1.222, and the run took no less CPU (770 s against 744 s for the same windows at 1 ps). Gear damps the oscillation numerically at that step, which shifts the large-signal capacitance by an amount that differs across vtune, so the scale no longer cancels in the ratios, and the truncation-error control takes small steps anyway.

The bench then kept gear at 1 ps with the shorter windows, which moved the ratios by at most 0.004. It now integrates by the trapezoidal rule at 1 ps, which read the ratios of trapezoidal at 0.5 ps within 0.001 at the same cost as gear at 1 ps, and starts from a charge kick (doc/failures/frequency-start-varactor-bias.md, doc/run-time.md).
