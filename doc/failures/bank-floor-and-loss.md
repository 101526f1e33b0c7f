# Bank floor and loss above budget

The first cut meets the LSB and the 33 fF tuning swing, but the code 0 floor is 128 fF against 40 fF, code 8 at vtune 0.75 V is 201 fF against 120 to 140 fF, and code 15 loses 2.8 mS against 1 mS.

The varactor is the larger part of the floor. Over a 1.1 V window the svaricap changes by only about 1.6 to 1 in small signal, and the series coupling cap lowers that further, so 35 fF of swing comes with about 70 fF that never tunes. The switch sets the rest. The sg13_lv_nmos gives about 0.4 ps for its on resistance times its off capacitance (about 620 ohm um and 0.64 fF/um), so a unit with a 7 fF step either leaves 3 to 4 fF behind when off or loses more when on. Sweeping the switch from 4 to 12 um moved the code 15 loss only from 3.7 to 2.4 mS while the floor rose from 119 to 158 fF, and 6 um was kept as the balance.

This is not fixed in the block. The budgets for the tank capacitance and the negative conductance must be revised with these figures, or the varactor range must be reduced.
