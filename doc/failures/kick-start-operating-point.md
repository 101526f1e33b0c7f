# Operating point of the kick start at slow_hot

The first CI run with every frequency run started from the charge kick (revision e8ea941, 2026-12-26) stopped two runs at slow_hot before their first timepoint: the tuning bench's band 7 at vtune 0.2 V and the kvco bench's band 13 at vtune 0.2 V. ngspice failed the operating point with en high through gmin and source stepping ("Transient op failed, timestep too small", at the tail mirror's npn13G2), so the tuning rows and the kvco ratios had no value at that corner. The old start held both bases during the operating point, and those holds had carried the solver to it.

Fix: the kick start now names both bases at vcc in a .nodeset, which guides the first iterations of the operating point and then lets the bases go, so the solution stays the macro's own. Both failed decks then ran, and a kvco deck at typical read the same frequency to 14 digits with and without the .nodeset (hand runs of the CI decks, 2026-12-26).
