# Frequency runs biased by their start

Every frequency run started with the bases held 0.2 V above and below vcc during the operating point. That start also charged the coupling capacitors of the varactor gates to the held bases, so the two gates began about 0.2 V off their bias in opposite directions. They return through the gate resistors with the time constant of the gate line, about 56 ns (1.35 pF and about 41 kohm), far longer than any run. While they are off, the varactor's curvature shifts the tank capacitance, so the frequency that the runs read depended on vtune and on the run's length. The frequency runs were seen to drift by about -2.5 MHz a nanosecond, which was this relaxation.

Two runs of 20 ns at band 8, tail code 4, typical, trapezoidal at 1 ps, one from each start, read the frequency over successive 0.5 ns windows (hand runs of 2026-12-26, extracted core):

| vtune (V) | start | 0.5 ns | 1.0 ns | 1.5 ns | 5.0 ns | 10.0 ns | 19.5 ns |
|---|---|---|---|---|---|---|---|
| 0.53 | bases held apart | 23.69414 | 23.70723 | 23.71134 | 23.71218 | 23.70829 | 23.70114 |
| 0.53 | charge kick | 23.67893 | 23.67727 | 23.67724 | 23.67665 | 23.67609 | 23.67578 |
| 0.97 | bases held apart | 24.09895 | 24.11112 | 24.11496 | 24.11787 | 24.11770 | 24.11711 |
| 0.97 | charge kick | 24.11729 | 24.11521 | 24.11488 | 24.11285 | 24.11171 | 24.11119 |
| 1.30 | bases held apart | 24.32122 | 24.33315 | 24.33764 | 24.34338 | 24.34506 | 24.34600 |
| 1.30 | charge kick | 24.34805 | 24.34610 | 24.34595 | 24.34530 | 24.34501 | 24.34494 |

Frequencies in GHz, each over the 0.5 ns window that starts at the time in the heading.

The charge kick starts the tank from the macro's own operating point, so every coupling capacitor holds its bias charge. From it the frequency is within 4 MHz (0.02%) of its value at 19.5 ns from the first windows on. From the held bases it was still 26 MHz (0.11%) high at vtune 0.53 V after 20 ns, and its error changes sign across vtune, so it also bent the kvco ratios: 0.937 and 1.222 against 0.835 and 1.310 from the kick (typical, all bands).

Fix: every frequency run now starts from the kick, settles for 0.75 ns and measures over 0.5 ns; the kvco bench settles for 0.5 ns, after which its ratios read the same as after 0.75 ns. The detector run keeps the held start, because it reads a hold node and not a frequency (doc/run-time.md).
