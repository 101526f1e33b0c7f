# Bank floor and loss above budget

The first cut met the LSB and the 33 fF tuning swing, but the code 0 floor was 128 fF against 40 fF, code 8 at vtune 0.75 V was 201 fF against 120 to 140 fF, and code 15 lost 2.8 mS against 1 mS.

The varactor is the larger part of the floor. Over a 1.1 V window the svaricap changes by only about 1.6 to 1 in small signal, and the series coupling cap lowers that further, so every fF of swing comes with about 2 fF that never tunes. The switch sets the rest. The sg13_lv_nmos gives about 0.6 ps for its on resistance times its off capacitance in the unit, so a unit with a 7 fF step either leaves 3 to 4 fF behind when off or loses more when on.

Part of the off-state loss and capacitance comes from the bias resistors, not from the switch. Each 20 kohm rppd on nodes a and b sees about two thirds of the base swing, which costs 22 uS a unit, and its area adds about 0.5 fF a side (unit .ac at typical, schematic, 2026-12-25). rhigh of about 47 kohm cut the loss to 10 uS, but it set off a common-mode oscillation at slow_cold and was taken out again (doc/failures/bank-rhigh-common-mode.md).

The floor therefore stays far above its budget, and the varactor path holds about 100 fF of it. The coil has grown only from 81.2 to 81.9 pH a side, because the capacitance that the ten-finger varactor freed was also needed to leave room for the extracted wiring at the top of the band plan.
