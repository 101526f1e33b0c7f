# elvnr_bank

elvnr_bank sits across the two bases and holds the 4-bit switched capacitor bank and the varactor pair. Every figure below is per side, which is twice the differential admittance between bp and bn, and comes from the schematic at 24.15 GHz.

## Structure

The bank is built from one LSB unit: a cap_cmim from bp to node a, an sg13_lv_nmos switch (w=6u, ng=2) from a to b, and a cap_cmim from b to bn. The switch sits at the differential virtual ground, so half of its on resistance appears on each side. Bit k is 2^k repeated instances of the unit, which keeps the steps binary including the switch and resistor parasitics. The bottom plate of every cap_cmim faces the base, where its substrate load only adds fixed capacitance.

Each band bit drives two local inverters on vdig. The second inverter gives the switch gates of the bit. The first gives the complement, which an rppd divider brings to 0.54 vdig at the bias node of the bit. The source and drain of every unit are tied to that node through 20 kohm rppd resistors.

| Bit state | Gate | Source and drain | Largest lv MOS pair at fast_cold, 0.45 V swing |
|---|---|---|---|
| on | vdig | 0 V | VGD 1.29 V |
| off | 0 V | 0.68 V (0.54 vdig) | VGD 0.94 V, drain never below 0.37 V |

The varactor is one sg13_hv_svaricap (w=9.74u, l=0.3u, Nx=11). Its gates are AC coupled to bp and bn through 30u by 30u cap_cmim (about 1.35 pF) and biased at 0.38 vdig (about 0.45 V) through 40 kohm rppd. The well is fed from vtune through 20 kohm rppd and sits at the differential virtual ground, so the well resistance carries no RF current. The gate-to-well voltage runs from about +0.25 V at vtune 0.2 V to -0.85 V at 1.3 V, which is the steepest part of the C-V curve. A higher vtune lowers the capacitance and raises the frequency. The gates cannot sit on the bases directly because at 1.5 V the varactor is in flat accumulation over the whole vtune range (one finger of l=0.8u moved by 5 fF on 37 fF).

Wire loads of 3 fF (cparasitic) are placed on bp and bn. The bit dividers draw about 23 uA from vdig for every bit that is off, and the varactor gate divider draws 23 uA.

| Pin | Direction | Function |
|---|---|---|
| bp, bn | RF | the bases |
| vtune | input | varactor control, 0.2 to 1.3 V |
| band0 to band3 | input | bank code, vdig CMOS, high adds capacitance |
| vdig | supply | inverters and bias dividers |
| gnd | ground | ground and substrate |

## Results

benches/bank_ac.sp biases bp and bn at vcc through 1 H chokes, drives them in antiphase and runs .ac at 24.15 GHz. The band inputs come from vdig through 1 kohm and vtune from a 1 kohm source.

Typical corner (hand run of benches/bank_ac.sp with the typical header of tools/corners.py, schematic):

| Code | C at 0.2 V (fF) | C at 0.75 V (fF) | C at 1.3 V (fF) | G at 0.2 V (mS) | G at 0.75 V (mS) | G at 1.3 V (mS) |
|---|---|---|---|---|---|---|
| 0 | 219.6 | 190.5 | 165.9 | 1.55 | 1.26 | 1.08 |
| 1 | 226.9 | 197.5 | 173.0 | 1.67 | 1.38 | 1.21 |
| 2 | 234.1 | 204.7 | 180.0 | 1.80 | 1.51 | 1.33 |
| 4 | 248.2 | 218.8 | 194.1 | 2.05 | 1.76 | 1.58 |
| 8 | 276.9 | 247.6 | 223.0 | 2.55 | 2.26 | 2.08 |
| 15 | 326.8 | 297.5 | 272.7 | 3.42 | 3.13 | 2.96 |

The same deck at the other corners, at vtune 0.75 V unless stated:

| Corner | LSB (fF) | Swing 0.2 to 1.3 V at code 0 (fF) | C code 0 at 1.3 V (fF) | C code 8 (fF) | G code 15 (mS) |
|---|---|---|---|---|---|
| typical | 7.13 | 53.7 | 165.9 | 247.6 | 3.13 |
| slow_cold | 7.80 | 54.3 | 169.1 | 254.6 | 3.67 |
| slow_hot | 7.78 | 49.3 | 169.9 | 254.8 | 4.34 |
| fast_cold | 6.10 | 59.3 | 164.3 | 240.7 | 2.46 |

These runs select the linear temperature law for the varactor's well diode (doc/failures/varactor-well-diode-hot.md), without which the deck stops at slow_hot.

At typical the step per LSB lies between 7.04 and 7.14 fF over codes 1, 2, 4, 8 and 15, and the varactor swing is the same at every code (53.7 fF at code 0, 54.1 fF at code 15). The fifteen off units hold about 56 fF of the code 0 floor (3.7 fF each, from the earlier seven-finger run, where the varactor path held 69 fF). With eleven fingers and the larger coupling caps the varactor path holds about 116 fF at vtune 0.75 V, with the off units unchanged. At code 15 the switches account for about 2.1 mS and the varactor path for the rest.

## Open points

The floor, the total at code 8 and the conductance at code 15 are all above their budgets (40 fF, 120 to 140 fF, 1 mS and 0.5 mS). The causes are described in doc/failures/bank-floor-and-loss.md. The tank plan and the negative conductance margin must be checked against the figures above.

The on switch reaches 1.29 V from gate to drain at fast_cold with 0.45 V of swing, which leaves 10 mV to the 1.3 V limit. The transient was run with ideal sine drives on bp and bn, so the stress bench on the full core is the deciding check.
