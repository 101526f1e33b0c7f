# Operating point of the kick start at slow_hot

The first CI run with every frequency run started from the charge kick (revision e8ea941, 2026-12-26) stopped two runs at slow_hot before their first timepoint: the tuning bench's band 7 at vtune 0.2 V and the kvco bench's band 13 at vtune 0.2 V. ngspice failed the operating point with en high through gmin and source stepping ("Transient op failed, timestep too small", at the tail mirror's npn13G2), so the tuning rows and the kvco ratios had no value at that corner. The old start held both bases during the operating point, and those holds had carried the solver to it.

First fix, which failed: the kick start named both bases at vcc in a .nodeset, which guides the first iterations of the operating point and then lets the bases go. Both failed decks then ran by hand, and a kvco deck at typical read the same frequency to 14 digits with and without it. In the next CI run (revision 9c1279b) the tuning bench's band 10 at vtune 0.2 V at slow_hot failed the same way with the .nodeset, and that deck converges without it.

Fix: whether the solver finds this operating point changes from deck to deck, so a kick-started run now tries its guides in turn, and only while the operating point is what failed: the plain solve, then the .nodeset, then the .nodeset with gmin at 1e-10 (elvnr/spice.py, run_guided). Each reaches the same bias point within what a run reads: the kvco deck at typical read 2 kHz lower with gmin at 1e-10. A run that fails for any other reason, or with every guide, still fails the bench. Unit tests in tests/test_spice.py run a stand-in ngspice for each case.
