# Tuning range short at the hot corner with the trapezoidal step

With frequency runs on the trapezoidal rule at 0.5 ps, the tuning bench at slow_hot missed tuning_high by 5.5 MHz (band 2, 23.490 to 24.4945 GHz, schematic, 2026-12-25). This run already had the Nx=10 core and the lifted bank switches, with the eleven-finger varactor and its gates biased at 0.38 vdig.

The trim at 27 C read 24.400 GHz at band 0 and 22.276 GHz at band 15, predicted 24.082 GHz for band 2, and picked it as the closest to 24.15 GHz. At 105 C band 2 read 24.035 GHz at vtune 0.75 V, so the trim error and the drift together put the band 115 MHz low. Around that point the varactor gave 0.545 GHz downwards and only 0.46 GHz upwards, which was not enough.

The varactor gates are now biased at 0.45 vdig. At slow_hot and band 2 this moved the split to 0.51 GHz down and 0.50 GHz up, with the same 1.0 GHz span. With the rest of the tank changes (doc/bank.md) the tuning bench at slow_hot now gives band 1 from 23.645 to 24.607 GHz, and at fast_cold band 14 from 23.567 to 24.650 GHz (schematic, 2026-12-25).
