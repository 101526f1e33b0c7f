# Operating points that stop on a NaN in a self-heating node

With the varactor's gate bias divider of revision a09c7af, three operating points of the extracted macro that had solved before stopped with "timestep too small" on a tail device, after the temperature node of the reference's nx=8 npn13G2 went to NaN:

- the function deck at the ss_157_hot and ss_bcs_hot crossings, en low at the start;
- the reference bench's operating point at full vcc (ramp_settled) at fast_hot, in the CI run of revision 8d9a259, the one run of that CI that gave no value.

The same decks with the old core netlist solve, and the divider does not touch the tail, so the change of the netlist moved the solver's path rather than the circuit's solution. A gmin of 2e-12 in place of the default 1e-12, a 1 Tohm shunt at every node, or the tolerances of the macro's other decks (vntol 1e-5 and abstol 1e-10) each let the stopped decks solve, and the solution is the same: the typical crossing deck reads 23.9798 GHz, 269.73 mV and 0.362% at those tolerances against 23.9799 GHz, 269.73 mV and 0.362% at the defaults, and the reference's operating point at fast_hot 109.67 uA and 0.8836 V with either option (hand runs, 2026-12-27).

## Fix

The function deck takes the tolerances of the macro's other decks, which solve both crossings. The reference bench solves an operating point that stops again with the guides that the kick start already uses (spice.OP_GUIDES: the bases set to vcc, then gmin 1e-10 as well), and reads 109.67 uA settled, swept and after the ramp at fast_hot (signoff sim, 2026-12-27). A guide is only taken when the plain solve stops, so an operating point that solves to the wrong state still fails the bench.
