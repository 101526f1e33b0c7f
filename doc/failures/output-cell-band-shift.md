# Drawn output path pulls the bands down

The schematic buffer carried estimated wire loads of 8 fF on each base side: 4 fF on bp, 2 fF on ap and 2 fF on bqp. Magic's extraction of the drawn output cell (tools/extract_output.py, 2026-12-26) finds 7.0 fF on bp, 16.6 fF on ap and 7.4 fF on bqp (8.5 fF on bqn). ap reaches the base through the 1 pF coupling cap and bqp through the 15 ohm stopper, so nearly all of it loads the tank: about 31 fF a side where 8 fF was estimated. Most of ap's figure is the substrate capacitance of the coupling cap's bottom plate, which the cap_cmim model does not carry; with the top plate on the base, as the cell is drawn, that part sits behind the cap and not on bp itself.

With the coil of 46.93 pH halves (65.7 pH a side) that centred the extracted core's bands with the schematic output path, the trim at test conditions (tools/output_table.py, macro with both cells extracted, hand run of 2026-12-26) picked bands about two codes lower than before, so the ff part came close to the top of the bank.

## Fix

The coil was re-centred for the drawn path: 45.94 pH halves, 64.3 pH a side with k = 0.4, 2.1% less inductance, about 1.1% higher in frequency, about two band steps. Its series resistance (0.651 ohm a side, Q 15 at 24.15 GHz), winding capacitance (3.52 fF) and substrate capacitance (5.29 fF each end) scale with it as before (circuits/elvnr_coil.sp). The coil faults' patches were made again for the new values. With this coil the output table's trim picks band 0 for the ss part, band 6 for the typical part and band 14 for the ff part (elvnr/output_table.py, generated 2026-12-26 from the macro with both cells extracted).

The ss part now lands on band 0, the end of the bank with the fewest units on: the model's band table of 2026-12-26 (benches/logic_bands.txt) puts that band at 24.260 GHz at test conditions, 60 MHz above the trim's 24.2 GHz, so a part slower than the ss corner by more than that has no code left that raises its frequency. The tuning rows at both slow corners are judged by the sign-off run with both cells extracted.
