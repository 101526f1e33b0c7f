# Core tail bench without an operating point

The core_tail row compares the tail current of the extracted core with that of the schematic from four operating points, with en high and low. On the larger-stage attempt (doc/model.md, attempt on the drawn core), with its 4 by 3.3 um bank units, the schematic core with en low at slow_cold stopped with "DC solution failed", singular at the start-up node of the tail reference (`signoff run signoff/elvnr_core.toml`, 2026-12-26).

The bench now tries the same guides as the kick-started transients, in turn and only where the solve failed: the plain solve, a .nodeset of both bases at vcc, then that with gmin at 1e-10. On that attempt the failing deck solved with the .nodeset, and the row found the drawn core within 0.001% of the schematic. On the design that was kept every deck solves plainly, and the guides stay for the next change of the bank.
