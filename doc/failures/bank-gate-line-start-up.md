# Bank gate line above 1.3 V during start-up

Once the on switches had their terminals lifted to 0.1 vdig, the stress bench at fast_cold, vcc 1.57 V and vdig 1.26 V gave 1.3033 V from drain to source of the NMOS in the bit 3 gate driver (xinvg3.xn, band 15, vtune 1.3 V, tail code 7, schematic, 2026-12-25). That drain is the gate line of bit 3, and the gate line itself rose 43 mV above vdig at 1.17 ns, while the oscillation was still growing. In the last 2 ns of the same run the line stayed within 17 mV of vdig.

During start-up the switch terminals move from 0.05 to 0.22 V, and they pull the gate line with them through the channel capacitance of the on switches. Every bit has the same small driver (sg13_lv_pmos w=1u), so bit 3, with eight switches on its line, moved furthest.

Each unit now carries its own 100 fF cap_cmim from the gate to ground (8.2u by 8.2u), so the decoupling scales with the number of switches on a line and the steps stay binary. In the stress run of the present bank at the same corner the bit 3 gate line peaks at 1.2680 V, which is the largest lv MOS pair in the bank.
