# Bank unit top plates cut off at 3 um

When the bank units grew from 2.65 to 3 um, the extraction refused the layout with 30 nets unmatched on each side, one for every unit node a and b, each holding a cap top plate, a bias resistor end and a switch terminal in the schematic but only the resistor and switch in the layout (`make extract`, 2026-12-25).

The plate was grown toward the spine and kept its edge at x = -3.51 um, so the TopMetal1 pad of the unit via stack still began at x = -3.6 um. The cmim PCell insets its TopMetal1 from the MIM edge by 0.065 um at 2.65 um but by 0.24 um at 3 um, because the Vmim array is laid out again for the new size. The plate's TopMetal1 then ended at x = -3.75 um and the pad no longer touched it.

The pad now starts 0.4 um inside the MIM edge (x = -3.91 um), which overlaps the plate's TopMetal1 by 0.16 um, and the extraction matches in the same run.
