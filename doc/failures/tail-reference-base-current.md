# PTAT reference loaded by the leg base current

The first PTAT reference put its own diode on the bias line. A pmos mirror fed the collector of Q1 (Nx=1, diode-connected, emitter through a w=2u switch), and Q2 (Nx=8, with rppd in its emitter) closed the loop, with both branches at 150 uA. Every leg base, the buffer sink and the two detector sinks then drew their base current out of Q1, which left Q1 short of the current that the mirror delivered. The npn13G2 current gain falls from about 1500 at -40 C to about 500 at 105 C at typical, and to about 290 at slow_hot (Nx=10 leg at 1.2 to 1.6 mA, schematic), so the shortfall grew with temperature and with the tail code.

An operating point of the tail alone with its leg collectors held at 0.6 V (schematic, 2026-12-25) gave 2.85, 3.44 and 3.98 mA a side at code 7 for -40, 27 and 105 C at typical, a rise of 1.40 times where absolute temperature rises 1.62 times. At slow_hot Q1 carried 120 uA against 142 uA in Q2, and the leg current was 2.98 mA.

The PTAT loop now runs at 50 uA a branch and has no external load. The bias line has its own diode, xqr3 (Nx=2, emitter through a w=4u replica switch), fed with six times the core current by xmr3, so the leg base current only lowers the 300 uA of that diode. The same operating point now gives the results below.

| Process | Temperature | Code 7 (mA a side) |
|---|---|---|
| typical | -40 C | 2.82 |
| typical | 27 C | 3.61 |
| typical | 105 C | 4.50 |
| slow_cold | -40 C | 2.49 |
| slow_hot | 105 C | 3.90 |
| fast_cold | -40 C | 3.19 |

Code 0 gives 1.54 mA at typical and 27 C. The code-7 current rises 1.60 times from -40 to 105 C at typical. At 27 C it moves from 3.56 to 3.65 mA as vcc goes from 1.43 to 1.57 V with vdig at 0.8 vcc.

The mirror of the first cut was also too narrow (w=8u, l=1u at 150 uA). Its gate sat 1.0 V below vcc, so at slow_hot the collector of Q2 was 0.44 V below its base. The pmos devices are now w=10u, l=0.5u at 50 uA, and their gate sits about 0.6 V below vcc.
