# Bank unit on-state Q below 15 at fast_hot

The previous unit (3 um plates, sg13_lv_nmos w=10u ng=4, on bias 0.1 vdig) gave an on-state Q of 11.3 at fast_hot, where the fast part trims to its highest codes and the coil is weakest (bank_unit_ac, fast_hot, 2026-12-26, schematic). Four designs failed on the way to the present unit, all read with the same deck at fast_hot.

| Design | On Q | Off C (fF) | Step (fF) | Cause |
|---|---|---|---|---|
| previous unit | 11.3 | 4.98 | 7.47 | on resistance of the 10 um switch |
| sg13_hv_nmos w=40u l=0.45u ng=8, gate at vcc 1.43 V | 11.3 | 7.65 | 4.58 | thick oxide and the long channel |
| w=15u ng=6, 3 um plates, on bias 0.1 vdig | 16.9 | 5.87 | 6.67 | the larger off capacitance takes 11% off the step |
| w=14u ng=6, 3.1 um plates, on bias 0.1 vdig | 14.8 | 5.86 | 7.49 | the lifted terminals cost 9% in on resistance |
| w=14u ng=6, 3.1 um plates, 40 kohm bias resistors | 16.1 | 6.43 | 6.93 | the resistor body adds 0.56 fF of off capacitance |

The hv switch is worse in every figure. Even with its gate at vcc, the highest supply on the die, it needs four times the width of the lv switch for the previous unit's Q, and its off capacitance then leaves a step of 4.6 fF. A gate above vcc would need a pump, which the macro does not have.

A wider lv switch alone buys Q with off capacitance. The plates were therefore grown to 3.1 um to restore the step, which raises the on capacitance and lowers Q again, and the on bias was lowered to 0.05 vdig to win back the 9%. The gate of an on switch now sees at most the gate line plus the dip of its terminals below ground, which stays under the gate line's own 1.27 V to ground in the unit transients.

Longer bias resistors lower the off loss from 18.9 to 13.4 uS a unit, but rppd adds its body capacitance to nodes a and b, and at 80 um the step falls by 7%. The resistors stay at 20 kohm.
