# elvnr_bank

elvnr_bank sits across the two bases and holds the 4-bit switched capacitor bank and the varactor pair. Every figure below is per side, which is twice the differential admittance between bp and bn, and comes from the schematic.

## Structure

The bank is built from one LSB unit: a cap_cmim (2.65u by 2.65u) from bp to node a, an sg13_lv_nmos switch (w=7u, ng=2) from a to b, and a cap_cmim from b to bn. The switch sits at the differential virtual ground, so half of its on resistance appears on each side. Bit k is 2^k repeated instances of the unit, which keeps the steps binary including the switch, resistor and decoupling parasitics. The bottom plate of every cap_cmim faces the base, where its substrate load only adds fixed capacitance.

Nodes a and b are tied to the bias node of their bit through 20 kohm rppd resistors (w=0.5u, l=40u). Each of them sees about two thirds of the base swing when the unit is off, so an off unit loses about 22 uS. rhigh would have saved 0.5 fF and 12 uS a unit, but it set off a common-mode oscillation at slow_cold (doc/failures/bank-rhigh-common-mode.md).

Each band bit drives two local inverters on vdig. The second inverter gives the switch gates of the bit, and every unit decouples its own gate to ground with 100 fF (doc/failures/bank-gate-line-start-up.md). The first inverter gives the complement, which sets the bias node of the bit through a divider of three rppd resistors. The bias sits at 0.54 vdig while the bit is off and at 0.1 vdig while it is on. The on level keeps the switch terminals above ground when the base common mode pulls them down (doc/failures/bank-switch-gate-fast-cold.md), at the cost of about 20% in on resistance.

| Bit state | Gate | Source and drain (bias) | Source and drain, stress run | Largest pair, stress run |
|---|---|---|---|---|
| on | vdig | 0.1 vdig | 0.06 to 0.22 V | gate to bulk 1.27 V, gate to source or drain 1.19 V |
| off | 0 V | 0.54 vdig | 0.26 to 1.15 V | gate to drain 1.15 V |

The stress columns come from the stress bench at fast_cold, vcc 1.57 V and vdig 1.26 V (tail code 7, bands 0 and 15, both vtune ends, schematic, 2026-12-25). The largest pair of any lv MOS device in the bank there is 1.2680 V (the gate line of bit 3 against ground), and at slow_cold with the same supplies it is 1.2643 V.

The varactor is one sg13_hv_svaricap (w=9.74u, l=0.3u, Nx=10, the largest the kit's PCell draws). Its gates are AC coupled to bp and bn through 30u by 30u cap_cmim (about 1.35 pF) and biased at 0.45 vdig through 40 kohm rppd. The well is fed from vtune through 20 kohm rppd and sits at the differential virtual ground, so the well resistance carries no RF current. The gate-to-well voltage runs from about +0.34 V at vtune 0.2 V to -0.76 V at 1.3 V, and a higher vtune lowers the capacitance and raises the frequency. The gate bias splits the tuning range about equally above and below vtune 0.75 V, where the trim reads (doc/failures/tuning-high-trapezoidal.md). The gates cannot sit on the bases directly, because at 1.5 V the varactor is in flat accumulation over the whole vtune range.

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
| 0 | 214.8 | 190.8 | 164.7 | 1.45 | 1.20 | 1.00 |
| 1 | 221.6 | 197.5 | 171.5 | 1.58 | 1.33 | 1.13 |
| 2 | 228.3 | 204.2 | 178.2 | 1.71 | 1.46 | 1.26 |
| 4 | 241.7 | 217.7 | 191.7 | 1.98 | 1.73 | 1.53 |
| 8 | 268.7 | 244.6 | 218.6 | 2.50 | 2.25 | 2.05 |
| 15 | 315.8 | 291.7 | 265.7 | 3.42 | 3.18 | 2.98 |

The same deck at every corner, at vtune 0.75 V unless stated (bank_ac, 2026-12-25, schematic):

| Corner | LSB (fF) | Swing 0.2 to 1.3 V at code 0 (fF) | C code 0 at 1.3 V (fF) | C code 8 (fF) | G code 0 (mS) | G code 15 (mS) |
|---|---|---|---|---|---|---|
| typical | 6.73 | 50.1 | 164.7 | 244.6 | 1.20 | 3.18 |
| slow_cold | 7.52 | 50.3 | 166.6 | 251.4 | 1.18 | 3.96 |
| slow_hot | 7.41 | 45.8 | 167.2 | 249.6 | 1.14 | 4.47 |
| fast_cold | 5.93 | 54.3 | 162.1 | 238.9 | 1.25 | 2.46 |

The previous bank (eleven varactor fingers, w=6u switches with grounded terminals) gave 191.8 fF and 1.26 mS at code 0 and 297.3 fF and 3.13 mS at code 15 in the same deck at typical. The wider switch and the lifted terminals roughly cancel in the on-state loss, and the wider switch holds 0.3 fF more per off unit, so the LSB is 4% smaller.

These runs select the linear temperature law for the varactor's well diode (doc/failures/varactor-well-diode-hot.md), without which the deck stops at slow_hot.

## Band plan

The bank is sized with the coil (81.9 pH a side) so that the trim at 27 C and 1.5 V finds a band at every process. At vtune 0.75 V and tail code 4 the ss part reads 24.33 GHz at band 0 and 22.25 GHz at band 15, and the ff part reads 26.04 and 24.04 GHz (trim readings of the tuning bench, 2026-12-25, schematic). Band 0 of the ss part sits 0.75% above 24.15 GHz, which leaves room for only about 8 fF a side of extracted wiring before the trim runs out of codes at the slow corners.

Tuning bench, trimmed codes held at the corner (2026-12-25, schematic):

| Corner | Band | Low (GHz) | High (GHz) | Least overlap (%) |
|---|---|---|---|---|
| slow_hot | 1 | 23.645 | 24.607 | 536 |
| fast_cold | 14 | 23.567 | 24.650 | 772 |

The varactor span shrinks with the band code, because a higher code adds fixed capacitance. At slow_hot band 0 spans 0.98 GHz and band 15 0.74 GHz, and at fast_cold band 0 spans 1.33 GHz and band 15 1.07 GHz.

## Open points

The span of the higher bands at the slow corners is below the 1.0 GHz budgeted for every band. Reaching it at band 15 of slow_hot would take a varactor about 35% larger, whose fixed capacitance would lower the coil and the conductance ratio. The bands that the trim picks span 0.96 GHz at slow_hot and 1.08 GHz at fast_cold.

The floor of the bank and varactor (164.7 fF at code 0 and vtune 1.3 V, typical) is still far above its budget of 40 fF. The varactor path holds about 100 fF of it, because the svaricap changes by only 1.6 to 1 over the vtune window and the coupling cap lowers that further, and the fifteen off units hold about 61 fF. The room for extracted wiring is short of the 20 to 40 fF a side that the drawn core is expected to add.
