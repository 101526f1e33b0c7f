# Tail gate lines pulled below ground when en falls

With en falling at tail code 5 from a settled oscillation, the off gate line of bit 1 (xtail_g1) was pulled to -0.170 V for about half a nanosecond, which put 1.4293 V across drain and source of the pmos of the bit-1 inverter (xtail.xinv1), whose source sits at vdig (stress bench with the en cycle, fast_hot, vcc 1.57 V, vdig 1.26 V, band 0, vtune 1.3 V, extracted core, 2026-12-27). At code 2 the same edge pulled the off lines of bits 2 and 0 to -0.124 and -0.087 V (1.3836 and 1.3464 V). The en rising edge and the steady oscillation stayed under 1.28 V.

The three gate lines and en ran side by side at the minimum Metal3 and Metal4 pitch from the bit enables to the legs on both sides and across the cell. The extracted core coupled g0 to g1 by 24.1 fF, g1 to g2 by 22.4 fF and en to g2 by 21.6 fF, against 4 to 8 fF of each line to ground. When en falls, the on lines drop by vdig within a few hundred picoseconds, and an off line between them is held only by the 1.5 um nmos of its inverter. The schematic core, without this wiring, moved the line by 3 mV. The bench ran only the en rising edge, and only at code 7, where no bit is off.

The lines now alternate with grounded shields on both metals (Metal4 shields tied to every leg rail, Metal3 shields across the cell), at twice the former pitch. The extracted couplings between the four lines fall under 0.3 fF, and each line carries 33 to 51 fF to ground. In the same run the off lines stay within 9 mV of ground and the inverter pmos under 1.269 V.

The stress bench keeps the case: en cycled at codes 5 and 2, each edge of en on a settled oscillation, at every corner.
