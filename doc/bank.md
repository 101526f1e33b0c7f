# elvnr_bank

elvnr_bank sits across the two bases and holds the 4-bit switched capacitor bank and the varactor pair. Every figure below is per side, which is twice the differential admittance between bp and bn, and comes from the schematic.

## Structure

The bank is built from one LSB unit: a cap_cmim (3.1u by 3.1u) from bp to node a, an sg13_lv_nmos switch (w=14u, l=0.13u, ng=6) from a to b, and a cap_cmim from b to bn. The switch sits at the differential virtual ground, so half of its on resistance appears on each side. Bit k is 2^k repeated instances of the unit, which keeps the steps binary including the switch, resistor and decoupling parasitics. In the drawn core the bottom plate of every unit cap sits on a or b and its top plate on the base. An on switch holds those nodes at the virtual ground, and an off unit passes the plate's load on to the base only through its own cap, so the plate loads the tank less than it did on the base. The kit's cap_cmim model carries no bottom-plate capacitance, so this is a matter for the layout and the extraction alone, and the schematic names the base first only so that LVS sees the plates as drawn.

Nodes a and b are tied to the bias node of their bit through 20 kohm rppd resistors (w=0.5u, l=40u). Each of them sees about 0.6 of the base swing when the unit is off, so an off unit loses about 19 uS at typical. rhigh would have saved 0.5 fF and 12 uS a unit, but it set off a common-mode oscillation at slow_cold (doc/failures/bank-rhigh-common-mode.md).

Each band bit drives two local inverters on vdig. The second inverter gives the switch gates of the bit, and every unit decouples its own gate to ground with 140 fF (9.7u by 9.7u), which is 10 fF for every um of switch width (doc/failures/bank-gate-line-start-up.md). The first inverter gives the complement, which sets the bias node of the bit through a divider of three rppd resistors (20 kohm from the complement, 20 kohm to ground and 190 kohm from vdig, l=380u). The bias sits at 0.53 vdig while the bit is off and at 0.05 vdig while it is on. The on level keeps the switch terminals from being pulled far below ground by the base common mode, so that the gate of an on switch sees no more than the gate line does (doc/failures/bank-switch-gate-fast-cold.md). It costs about 9% in on resistance, where the earlier level of 0.1 vdig cost about 20%.

| Bit state | Gate | Source and drain (bias) | Source and drain, stress run | Largest pair, stress run |
|---|---|---|---|---|
| on | vdig | 0.05 vdig | 0.02 to 0.11 V | gate to bulk 1.27 V, gate to source or drain 1.23 V |
| off | 0 V | 0.53 vdig | 0.22 to 1.08 V | gate to drain 1.08 V |

The stress columns come from the stress bench at fast_cold, vcc 1.57 V and vdig 1.26 V (tail code 7, bands 0 and 15, both vtune ends, schematic core with the single varactor of that day, 2026-12-26). The largest pair of any lv MOS device in the bank there is 1.2659 V, and at slow_cold with the same supplies it is 1.2633 V (the gate line of bit 3 against ground in both). The previous unit gave 1.2680 and 1.2643 V in the same bench (schematic, 2026-12-25). These runs were made on the schematic core only, before the drawn core took the present unit.

The varactor is two sg13_hv_svaricap devices in parallel (w=9.74u, l=0.3u, Nx=10 and Nx=4, since the kit's PCell draws at most ten columns and only l=0.3u or 0.8u). Their gates are AC coupled to bp and bn through 40u by 40u cap_cmim (about 2.4 pF) and biased through 40 kohm rppd from a divider that gives 0.2 vcc plus 0.131 vdig, 0.457 V at 1.5 and 1.2 V. The vcc share lowers the frequency as vcc rises, against the junctions on the tank that raise it, and vdig moves the gate a third as much as a divider of vdig alone did, so a fast part's band bottom stays under 23.8 GHz with vcc at 1.57 V and vdig at 1.14 V (23.798 GHz, tuning crossing of `make crossings` on revision 21d5fb7, both cells extracted, doc/failures/band-bottom-vcc-vdig.md). The well is fed from vtune through 20 kohm rppd and sits at the differential virtual ground, so the well resistance carries no RF current. A higher vtune lowers the capacitance and raises the frequency. The second device, the larger coupling caps and the lower gate bias put more of the tuning range below vtune 0.75 V, where the trim reads, because the bottom of a fast part's band rises about 270 MHz from -40 to 105 C while a slow part's stays (doc/failures/band-bottom-hot.md). The gates cannot sit on the bases directly, because at 1.5 V the varactor is in flat accumulation over the whole vtune range.

Wire loads of 3 fF (cparasitic) are placed on bp and bn. At fast_cold the bank draws 112 uA from vdig with band code 5, most of it in the bit dividers (operating point, schematic, 2026-12-26). The longer lift resistors took 17 uA off the 129 uA of the previous dividers.

| Pin | Direction | Function |
|---|---|---|
| bp, bn | RF | the bases |
| vtune | input | varactor control, 0.2 to 1.3 V |
| band0 to band3 | input | bank code, vdig CMOS, high adds capacitance |
| vdig | supply | inverters and bias dividers |
| gnd | ground | ground and substrate |

## Unit

The unit is sized for an on-state Q of at least 15 at 24.15 GHz at fast_hot, where the fast part trims to its highest codes and the coil loses Q. Its step between off and on stays at that of the previous unit, so the band plan keeps its range. The sg13_lv_nmos sets a nearly fixed product of on resistance and off capacitance, so the higher Q is paid for in off capacitance, which the unit holds as low as it can.

The previous unit had 3u plates, a w=10u ng=4 switch and an on bias of 0.1 vdig, and gave a Q of 11.3 at fast_hot. The new unit changes three things. The switch is 40% wider (w=14u, ng=6), which lowers its on resistance to about 70%. The plates grow from 3 to 3.1 um, which gives back the step that the wider switch takes off in the off state. The on bias falls to 0.05 vdig, which gives the switch about 8% more overdrive without a higher gate voltage. At 0.1 vdig the same unit reaches only 14.8.

benches/bank_unit_ac.sp holds one unit with bp and bn at vdd, driven in antiphase, and its gate and bias node from ideal sources at the levels the bit driver sets. It runs .ac at 24.15 GHz with the unit on, then off, and prints C, G and Q on, C and G off, the step and the ratio of the step to the off capacitance. Each figure is per side, the mean of the two sides, which is twice the differential admittance. The switch's even finger count puts its outer diffusions on b, so b carries about 0.2 fF more than a when the unit is off. The deck runs in a folder that tools/corners.py has written. The previous unit was run with its own bias levels (von=0.1, voff=0.55).

Unit per side, previous and new (bank_unit_ac, each corner, 2026-12-26, schematic):

| Corner | Unit | On C (fF) | On G (uS) | On Q | Off C (fF) | Off G (uS) | Step (fF) | Step to off C |
|---|---|---|---|---|---|---|---|---|
| typical | previous | 13.81 | 174.5 | 12.0 | 5.18 | 21.8 | 8.63 | 1.67 |
| typical | new | 14.82 | 129.4 | 17.4 | 6.13 | 19.1 | 8.69 | 1.42 |
| slow_cold | previous | 15.05 | 237.6 | 9.6 | 5.40 | 21.6 | 9.65 | 1.79 |
| slow_cold | new | 16.21 | 169.4 | 14.5 | 6.40 | 19.1 | 9.80 | 1.53 |
| slow_hot | previous | 14.95 | 277.2 | 8.2 | 5.42 | 20.7 | 9.53 | 1.76 |
| slow_hot | new | 16.15 | 205.5 | 11.9 | 6.43 | 18.3 | 9.71 | 1.51 |
| fast_cold | previous | 12.54 | 117.4 | 16.2 | 4.94 | 22.8 | 7.60 | 1.54 |
| fast_cold | new | 13.42 | 88.0 | 23.1 | 5.82 | 19.8 | 7.59 | 1.30 |
| fast_hot | previous | 12.45 | 166.5 | 11.3 | 4.98 | 21.7 | 7.47 | 1.50 |
| fast_hot | new | 13.37 | 126.4 | 16.0 | 5.87 | 18.9 | 7.50 | 1.28 |

At fast_hot the new unit takes 0.89 fF more off capacitance and 2.8 uS less off loss, and each on unit takes 40 uS less. Over fifteen units the floor grows by 13 to 15 fF a side at every code, and the loss at code 15 falls by 0.63 mS at fast_hot and by 1.13 mS at slow_hot (bank_ac below).

The switch and its neighbours were compared at fast_hot with the same deck and bias levels (0.05 vdig on and 0.525 vdig off unless stated).

| Switch | Plates | On Q | Off C (fF) | Off G (uS) | Step (fF) |
|---|---|---|---|---|---|
| lv w=10u ng=4, on bias 0.1 vdig (previous) | 3u | 11.3 | 4.98 | 21.7 | 7.47 |
| lv w=12u ng=5 | 3.1u | 13.8 | 5.51 | 20.7 | 7.82 |
| lv w=13u ng=6 | 3.1u | 14.8 | 5.68 | 19.9 | 7.68 |
| lv w=14u ng=6, on bias 0.1 vdig | 3.1u | 14.8 | 5.86 | 18.9 | 7.49 |
| lv w=14u ng=6 (chosen) | 3.1u | 16.0 | 5.87 | 18.9 | 7.50 |
| lv w=16u ng=7 | 3.15u | 17.7 | 6.29 | 17.8 | 7.52 |
| hv w=20u l=0.45u ng=8, gate at vdig | 3u | 4.5 | 5.79 | 25.9 | 5.11 |
| hv w=40u l=0.45u ng=8, gate at vdig | 3u | 8.3 | 7.65 | 18.0 | 4.19 |
| hv w=40u l=0.45u ng=8, gate at vcc 1.43 V | 3u | 11.3 | 7.65 | 18.0 | 4.58 |

The sg13_hv_nmos may take a higher gate voltage, but its thicker oxide and its 0.45 um channel give it more capacitance and resistance for each um. With its gate at vcc, the highest supply on the die, it needs four times the width of the lv switch for the previous unit's Q and leaves a step of 4.6 fF. Bias resistors of 40 kohm (l=80u) would cut the off loss from 18.9 to 13.4 uS a unit, but their body adds 0.56 fF of off capacitance and takes 7% off the step, so they stay at 20 kohm (doc/failures/bank-unit-q.md).

### Voltage across the lv devices

A short transient holds the whole bank with the bases at vcc plus a 24.15 GHz sine of 0.4 V peak a side, whose amplitude ramps up over the first nanosecond, and runs for 3 ns at 0.5 ps (vcc 1.57 V, vdig 1.26 V, vtune 1.3 V, codes 15 and 0, schematic, 2026-12-26). A second drive adds 0.15 V peak of common mode at twice the frequency to both bases. That amplitude brings the previous unit close to the stress bench's readings of its on-switch terminals (0.05 to 0.24 V here, 0.06 to 0.22 V there) and of the bit 3 gate line (1.272 V here, 1.268 V there). The table gives the largest pair of any lv MOS device in the bank.

| Corner | Drive | Previous unit (V) | New unit (V) | New unit, on switch gate to source or drain (V) | New unit, on terminals (V) |
|---|---|---|---|---|---|
| fast_cold | differential | 1.2606 | 1.2605 | 1.2118 | 0.048 to 0.083 |
| fast_cold | with common mode | 1.2724 | 1.2710 | 1.2548 | -0.006 to 0.154 |
| slow_cold | differential | 1.2605 | 1.2604 | 1.2173 | 0.042 to 0.088 |
| slow_cold | with common mode | 1.2707 | 1.2696 | 1.2642 | -0.014 to 0.168 |

In every run the largest pair lies in the bit drivers or on the gate line of bit 3 against ground, and the larger gate decoupling holds that line slightly lower than before. The gate of an on switch now comes within 16 mV of the gate line's own level against ground, where it stayed 60 to 75 mV below it before. The off switches stay under 0.89 V in every pair.

With 0.25 V of common mode, two thirds more than the stress bench shows, the new unit reaches 1.308 V from gate to drain of the bit 0 switch at slow_cold, where the previous unit stays at 1.278 V. The stress bench of the whole macro is therefore the reading that counts, and it is given under Structure.

### Layout

Six fingers of 2.33 um keep the unit pitch at 5 um, because the pitch is set by the finger width with the gate strap and the source bar. The active area grows along the row from about 2.3 to 3.4 um. The gate tracks stay over the device at x = +-0.6 and +-1.2 um, and the via stacks beside it start about 0.3 um further out. The 3.1 um plates leave 1.9 um between neighbours at that pitch. The gate decoupling caps grow from 8.2 to 9.7 um a side and the lift resistors of the bit dividers from 180 to 380 um.

The drawn core holds the present unit (doc/layout.md). tools/extract_core.py finds the unit caps by their size (UNIT_CAP) and with their top plate on the base, so both must follow the drawing. The drawn path from the base spine to the switch adds 1.707 ohm on node a and 1.437 ohm on node b, where the previous drawing's via stack added 8.79 ohm a side. In bank_unit_ac at fast_hot the drawn resistance lowers the unit's Q from 16.0 to 15.3, where 8.79 ohm would have taken it to 12.5 (schematic unit with the resistance in series with each cap, 2026-12-26).

Each drawn unit node carries 8.8 to 9.0 fF of wiring capacitance, 2.6 fF of it to the other node of its switch, against 4.9 to 5.0 fF before. It adds to the off capacitance, so the step of a unit in the extracted core at fast_hot is 5.91 fF, against 7.48 fF in the schematic and 6.42 fF for the previous drawn unit (idle core between band 0 and band 13 at 24.3 GHz, 2026-12-26, doc/layout.md).

## Results

benches/bank_ac.sp holds bp and bn at vdd with sources that drive them in antiphase and runs .ac at 24.15 GHz. The band inputs come from vdig through 1 kohm and vtune from a 1 kohm source. The deck runs at a corner from the header, cells and .spiceinit that tools/corners.py writes.

Typical corner (bank_ac, typical, 2026-12-26, schematic, with the varactor pair and the 40 um coupling caps):

| Code | C at 0.2 V (fF) | C at 0.75 V (fF) | C at 1.3 V (fF) | G at 0.2 V (mS) | G at 0.75 V (mS) | G at 1.3 V (mS) |
|---|---|---|---|---|---|---|
| 0 | 301.5 | 261.5 | 228.5 | 1.88 | 1.47 | 1.21 |
| 1 | 310.3 | 270.3 | 237.3 | 2.00 | 1.58 | 1.33 |
| 2 | 319.0 | 279.0 | 246.1 | 2.11 | 1.69 | 1.44 |
| 4 | 336.6 | 296.6 | 263.7 | 2.33 | 1.92 | 1.66 |
| 8 | 371.8 | 331.8 | 298.8 | 2.78 | 2.36 | 2.11 |
| 15 | 433.3 | 393.3 | 360.4 | 3.56 | 3.15 | 2.89 |

The same deck at every corner, at vtune 0.75 V unless stated (bank_ac, 2026-12-26, schematic):

| Corner | LSB (fF) | Swing 0.2 to 1.3 V at code 0 (fF) | C code 0 at 1.3 V (fF) | C code 8 (fF) | G code 0 (mS) | G code 15 (mS) |
|---|---|---|---|---|---|---|
| typical | 8.79 | 73.0 | 228.5 | 331.8 | 1.47 | 3.15 |
| slow_cold | 9.92 | 72.9 | 231.3 | 341.4 | 1.44 | 3.74 |
| slow_hot | 9.84 | 66.1 | 232.2 | 340.8 | 1.40 | 4.26 |
| fast_cold | 7.68 | 79.9 | 224.6 | 322.4 | 1.51 | 2.55 |
| fast_hot | 7.59 | 72.3 | 224.3 | 317.2 | 1.42 | 3.06 |

The LSB here is read on bp alone, as the deck has always done. With one varactor device, 30 um coupling caps and the gate at 0.45 vdig, the same unit gave a swing of 50.1 fF and a loss of 1.17 mS at code 0 at typical, so the larger varactor adds 23 fF of swing a side for 0.30 mS. The unit's own figures are in the table of the unit above.

These runs select the linear temperature law for the varactor's well diode (doc/failures/varactor-well-diode-hot.md), without which the deck stops at slow_hot.

## Band plan

The bank is sized with the coil (46.93 pH halves, 65.7 pH a side) so that the trim at 27 C and 1.5 V finds a band for every process. At vtune 0.75 V and tail code 4 the ss part reads 24.270 GHz at band 0 and 24.142 GHz at band 1, the ff part 24.205 GHz at band 14 and 24.121 GHz at band 15, and the typical part 24.189 GHz at band 6 (frequency runs at test conditions, extracted core, 2026-12-26, before the buffer of this revision). Band 0 of the ss part lies 0.3% above the trim's 24.2 GHz and band 15 of the ff part 0.3% below it, against about 0.5% on each side for the previous tank, because the drawn unit's step is smaller and the larger varactor adds fixed capacitance.

Tuning bench, trimmed codes held at the corner (sign-off run of the working tree of revision 93c82f2, extracted core, 2026-12-26):

| Corner | Band, tail | Low (GHz) | High (GHz) | Least overlap (%) |
|---|---|---|---|---|
| typical | 6, 5 | 23.578 | 24.733 | 866 |
| slow_cold | 1, 6 | 23.502 | 24.698 | 758 |
| slow_hot | 1, 6 | 23.564 | 24.611 | 732 |
| fast_cold | 14, 4 | 23.444 | 24.696 | 1079 |
| fast_hot | 14, 4 | 23.788 | 24.868 | 1069 |

## Open points

The margin of the band plan over the process spread is about half what it was. A part whose band 0 or band 15 falls further than the spread of these corners will trim to the end code with its band off centre, and the trimmed band then covers 23.8 to 24.5 GHz only through the varactor's range.

The floor of the bank and varactor (228.5 fF at code 0 and vtune 1.3 V, typical) is far above its budget of 40 fF. Most of it sits in the varactor path, whose svaricap changes by only about 1.6 to 1 over the vtune window, and in the off units.

The on switches of the unit come within 16 mV of the gate line in the unit transients, and a base common mode two thirds above that of the stress bench takes them past 1.3 V. The stress bench of the whole macro on the extracted core reads at most 1.2918 V for any lv MOS pair at every corner (sign-off run of the working tree of revision 93c82f2).
