# Bank floor and loss above budget

The first cut met the LSB and the 33 fF tuning swing, but the code 0 floor was 128 fF against 40 fF, code 8 at vtune 0.75 V was 201 fF against 120 to 140 fF, and code 15 lost 2.8 mS against 1 mS.

The varactor is the larger part of the floor. Over a 1.1 V window the svaricap changes by only about 1.6 to 1 in small signal, and the series coupling cap lowers that further, so every fF of swing comes with about 2 fF that never tunes. The switch sets the rest. The sg13_lv_nmos gives about 0.6 ps for its on resistance times its off capacitance in the unit, so a unit with a 7 fF step either leaves 3 to 4 fF behind when off or loses more when on.

Part of the off-state loss and capacitance came from the bias resistors, not from the switch. Each 20 kohm rppd on nodes a and b sees about two thirds of the base swing, which cost 24 uS a unit, and its area added about 0.5 fF a side (unit .ac at typical, schematic, 2026-12-25). rhigh of about 45 kohm now holds those nodes, and an off unit loses 10 uS. At typical the bank and varactor hold 181.6 fF and lose 1.00 mS at code 0 and vtune 0.75 V, against 191.8 fF and 1.26 mS before (bank_ac, typical, 2026-12-25, schematic).

The floor is still far above its budget (155.5 fF at code 0 and vtune 1.3 V), and the varactor path holds about 100 fF of it. The coil has grown only from 81.2 to 81.9 pH a side, because the freed capacitance was also needed to leave room for the extracted wiring at the top of the band plan.
