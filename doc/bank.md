# elvnr_bank

elvnr_bank sits across the two bases and holds the 4-bit switched capacitor bank and the varactor pair. Every figure below is per side, which is twice the differential admittance between bp and bn, and comes from the schematic.

## Structure

The bank is built from one LSB unit: a cap_cmim (2.65u by 2.65u) from bp to node a, an sg13_lv_nmos switch (w=7u, ng=2) from a to b, and a cap_cmim from b to bn. The switch sits at the differential virtual ground, so half of its on resistance appears on each side. Bit k is 2^k repeated instances of the unit, which keeps the steps binary including the switch, resistor and decoupling parasitics. The bottom plate of every cap_cmim faces the base, where its substrate load only adds fixed capacitance.

Nodes a and b are tied to the bias node of their bit through rhigh resistors of about 45 kohm (w=0.5u, l=16u). An rppd of 20 kohm held the same nodes in the first cut, and its area added about 0.5 fF a side to every off unit while its current loaded the tank with 24 uS. With rhigh an off unit loses 10 uS.

Each band bit drives two local inverters on vdig. The second inverter gives the switch gates of the bit, and every unit decouples its own gate to ground with 100 fF (doc/failures/bank-gate-line-start-up.md). The first inverter gives the complement, which sets the bias node of the bit through a divider of three rppd resistors. The bias sits at 0.54 vdig while the bit is off and at 0.1 vdig while it is on. The on level keeps the switch terminals above ground when the base common mode pulls them down (doc/failures/bank-switch-gate-fast-cold.md), at the cost of about 20% in on resistance.

| Bit state | Gate | Source and drain (bias) | Source and drain, stress run | Largest pair, stress run |
|---|---|---|---|---|
| on | vdig | 0.1 vdig | 0.05 to 0.23 V | gate to bulk 1.27 V |
| off | 0 V | 0.54 vdig | 0.22 to 1.21 V | gate to drain 1.20 V |

The stress columns come from the stress bench at fast_cold, vcc 1.57 V and vdig 1.26 V (tail code 7, bands 0 and 15, both vtune ends, schematic, 2026-12-25). The largest pair of any lv MOS device in the bank there is 1.2692 V (the gate line of bit 3 against ground), and at typical with the same supplies it is 1.2662 V.

The varactor is one sg13_hv_svaricap (w=9.74u, l=0.3u, Nx=10, the largest the kit's PCell draws). Its gates are AC coupled to bp and bn through 30u by 30u cap_cmim (about 1.35 pF) and biased at 0.45 vdig through about 80 kohm of rhigh. The well is fed from vtune through 20 kohm rppd and sits at the differential virtual ground, so the well resistance carries no RF current. The gate-to-well voltage runs from about +0.34 V at vtune 0.2 V to -0.76 V at 1.3 V, and a higher vtune lowers the capacitance and raises the frequency. The gate bias splits the tuning range about equally above and below vtune 0.75 V, where the trim reads (doc/failures/tuning-high-trapezoidal.md). The gates cannot sit on the bases directly, because at 1.5 V the varactor is in flat accumulation over the whole vtune range.

Wire loads of 3 fF (cparasitic) are placed on bp and bn. At fast_cold the bank draws 129 uA from vdig with band code 5, most of it in the bit dividers (operating point, schematic).

| Pin | Direction | Function |
|---|---|---|
| bp, bn | RF | the bases |
| vtune | input | varactor control, 0.2 to 1.3 V |
| band0 to band3 | input | bank code, vdig CMOS, high adds capacitance |
| vdig | supply | inverters and bias dividers |
| gnd | ground | ground and substrate |

## Results

benches/bank_ac.sp holds bp and bn at vdd with sources that drive them in antiphase and runs .ac at 24.15 GHz. The band inputs come from vdig through 1 kohm and vtune from a 1 kohm source. The deck runs at a corner from the header, cells and .spiceinit that tools/corners.py writes.

Typical corner (bank_ac, typical, 2026-12-25, schematic):

| Code | C at 0.2 V (fF) | C at 0.75 V (fF) | C at 1.3 V (fF) | G at 0.2 V (mS) | G at 0.75 V (mS) | G at 1.3 V (mS) |
|---|---|---|---|---|---|---|
| 0 | 205.7 | 181.6 | 155.5 | 1.25 | 1.00 | 0.80 |
| 1 | 212.9 | 188.8 | 162.7 | 1.39 | 1.14 | 0.94 |
| 2 | 220.2 | 196.0 | 169.9 | 1.54 | 1.29 | 1.09 |
| 4 | 234.6 | 210.5 | 184.3 | 1.83 | 1.58 | 1.37 |
| 8 | 263.5 | 239.4 | 213.2 | 2.41 | 2.16 | 1.95 |
| 15 | 314.0 | 289.9 | 263.8 | 3.42 | 3.17 | 2.97 |

The same deck at every corner, at vtune 0.75 V unless stated (bank_ac, 2026-12-25, schematic):

| Corner | LSB (fF) | Swing 0.2 to 1.3 V at code 0 (fF) | C code 0 at 1.3 V (fF) | C code 8 (fF) | G code 0 (mS) | G code 15 (mS) |
|---|---|---|---|---|---|---|
| typical | 7.22 | 50.3 | 155.5 | 239.4 | 1.00 | 3.17 |
| slow_cold | 8.04 | 50.5 | 156.9 | 246.0 | 0.95 | 3.96 |
| slow_hot | 7.93 | 45.9 | 157.5 | 244.2 | 0.95 | 4.48 |
| fast_cold | 6.39 | 54.5 | 153.4 | 233.9 | 1.04 | 2.44 |

The previous bank (eleven varactor fingers, rppd unit resistors, w=6u switches with grounded terminals) gave 191.8 fF and 1.26 mS at code 0 and 297.3 fF and 3.13 mS at code 15 in the same deck at typical. The present bank holds 10.2 fF less at code 0 and loses 0.26 mS less there, and its LSB is 3% larger, which widens the band plan for the extracted wiring.

These runs select the linear temperature law for the varactor's well diode (doc/failures/varactor-well-diode-hot.md), without which the deck stops at slow_hot.

## Band plan

The bank is sized with the coil (81.9 pH a side) so that the trim at 27 C and 1.5 V finds a band at every process with codes to spare. At vtune 0.75 V and tail code 4 the ss part reads 24.54 GHz at band 0 and 22.28 GHz at band 15, and the ff part reads 26.27 and 24.07 GHz (frequency runs at test conditions, 2026-12-25, schematic). Band 0 of the ss part then sits 1.6% above 24.15 GHz, which leaves room for about 15 fF a side of extracted wiring before the trim runs out of codes at the slow corners.

Tuning bench, trimmed codes held at the corner (2026-12-25, schematic):

| Corner | Band | Low (GHz) | High (GHz) | Least overlap (%) |
|---|---|---|---|---|
| slow_hot | 2 | 23.666 | 24.634 | 494 |
| fast_cold | 14 | 23.609 | 24.702 | 711 |

The varactor span shrinks with the band code, because a higher code adds fixed capacitance. At slow_hot band 0 spans 1.01 GHz and band 15 0.74 GHz, and at fast_cold band 0 spans 1.35 GHz and band 15 1.08 GHz.

## Open points

The span of the higher bands at the slow corners is below the 1.0 GHz budgeted for every band. Reaching it at band 15 of slow_hot would take a varactor about 35% larger, whose fixed capacitance would lower the coil and the conductance ratio. The bands that the trim picks span 0.97 GHz at slow_hot and 1.09 GHz at fast_cold.

The floor of the bank and varactor (155.5 fF at code 0 and vtune 1.3 V, typical) is still far above the 40 fF of the plan. The varactor path holds about 100 fF of it, because the svaricap changes by only 1.6 to 1 over the vtune window and the coupling cap lowers that further, and the fifteen off units hold about 54 fF.
