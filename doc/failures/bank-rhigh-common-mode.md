# Common-mode oscillation with rhigh bias resistors in the bank

With rhigh in place of rppd on the unit nodes (about 47 kohm) and on the varactor gates (about 90 kohm), the stress bench at slow_cold, vcc 1.57 V and vdig 1.26 V stopped with "amplitude not settled: 0.998486 then 1.02595" (band 0, vtune 1.3 V, tail code 7, schematic, 2026-12-25). The peak of bp minus bn stayed between 1.213 and 1.217 V in every nanosecond after the first two, but the cycle amplitudes ranged from 0.80 to 1.21 V. The sum of bp and bn carried 0.16 V at 1.4 GHz, and the core emitters moved 0.11 V each at the same frequency, so a slow common-mode oscillation was modulating the differential one.

Start-up runs at the same corner and supplies (band 0, vtune 1.3 V, tail code 7, seeded noise, schematic) gave these 1.4 GHz amplitudes of bp plus bn:

| Circuit | 1.4 GHz in bp plus bn (V) | Amplitude settled |
|---|---|---|
| previous revision | 0.001 | yes |
| rhigh 47 kohm units, rhigh 90 kohm varactor gates | 0.160 | no |
| rhigh 24 kohm units, rhigh varactor gates | 0.172 | no |
| rppd 20 kohm units, rhigh varactor gates | 0.009 | yes |
| rppd 40 kohm units, rhigh varactor gates | 0.001 | yes |
| rppd 20 kohm units, rppd 40 kohm varactor gates | 0.002 | yes |

The oscillation follows the resistor type and not its value. It also needs the larger swing of the new tank, because the same rhigh bank with the Nx=8 core gave only 0.011 V. Both places are back on rppd, as in the previous revision. This gives up the 8 fF of floor and about 0.2 mS of loss that rhigh had saved at code 0.
