# Tuning range short at the hot corner

With ten varactor fingers the tuning bench missed tuning_high at slow_hot by 11 MHz: the trimmed band 3 covered 23.593 to 24.489 GHz (schematic, trim at 27 C, 1.5 V and vdig 1.2 V with the ss process, codes held at 105 C and 1.43 V). The same band at slow_cold covered 23.705 to 24.654 GHz, and band 2, the only other candidate, covered 23.840 to 24.828 GHz there, so no band of the ss part met both temperatures.

The varactor spanned 0.90 GHz at slow_hot and 0.95 GHz at slow_cold. The window takes 0.70 GHz, the drift of the trimmed band between -40 C and 105 C was about 0.14 GHz, and one band step about 0.15 GHz, so the varactor needed close to 1.0 GHz at every corner, as the budget states.

The varactor now has eleven fingers. Its swing at code 0 grew from 49.9 to 53.7 fF at typical, and the extra fixed capacitance lowered the whole band plan by about two steps, so the trim picks band 1 at ss, 6 at tt and 13 at ff and leaves spare codes at both ends. The tuning bench then met all three tuning rows at every corner, with the trimmed band covering 23.582 to 24.603 GHz at slow_hot.
