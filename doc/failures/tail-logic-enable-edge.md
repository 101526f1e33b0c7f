# Tail logic above 1.3 V at the en edge

Once the bank switches were fixed, the stress bench at typical, vcc 1.57 V and vdig 1.26 V missed mos_peak with 1.3068 V (band 15, vtune 1.3 V, tail code 7, schematic, 2026-12-25). The pair is the output of each tail bit NAND against ground, which is drain to bulk of its NMOS (xtail.xnand2.xna) and gate to source of the inverter that follows (xtail.xinv2.xn). With the same supplies the pair reached 1.3231 V at slow_cold and 1.3122 V at slow_hot, and 1.2995 V at fast_cold, which passed by 0.5 mV.

The NAND output sits at vdig while en is low. The en edge rises in 50 ps and couples through the gate-to-drain capacitance of the NAND devices onto that output before the pull-down has discharged it, so the output kicks 47 mV above vdig at typical and 63 mV at slow_cold, about 40 ps after the edge starts. The bank and every other lv device in those runs stayed at or below 1.29 V.

Each NAND output now carries a cap_cmim of about 10 fF to ground, which takes the kick down to a few mV. The stress bench at slow_cold, vcc 1.57 V and vdig 1.26 V (schematic, 2026-12-25) then gives 1.2954 V for the worst lv pair, drain to gate of the PMOS in the bit-2 inverter (xtail.xinv2.xp, band 15, vtune 0.2 V), and 1.2549 V for the worst npn13G2.
