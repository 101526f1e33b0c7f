# Core tail current low at slow_cold

The core_tail bench reads 2.494 mA a side at tail code 7 at slow_cold on the extracted core, under the 2.6 mA of the core_tail_current row, against 3.621 mA at typical, 3.912 mA at slow_hot and 3.199 mA at fast_cold (core_tail bench, extracted, 2026-12-25). The schematic gives 3.621 mA at typical as well, so the drawn wiring does not cause it.

The reference sets the current as VT ln 8 over xrr2. Scaling the typical figure with absolute temperature alone gives 2.81 mA at -40 C, so the remaining 11% come from the slow corner of the reference and the legs. The stage transconductance at 2.49 mA and -40 C is about 124 mS, close to w(C1 + Ce), so the conductance is not necessarily short there, and the conductance bench on the extracted core will show it.

No fix is built. The row stands in signoff/pending.
