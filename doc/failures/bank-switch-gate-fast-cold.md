# Bank switch gate above 1.3 V at fast_cold

The stress bench at fast_cold, vcc 1.57 V and vdig 1.26 V gave 1.325 V from gate to source and from gate to drain of the on bank switches (band 15, vtune 1.3 V, tail code 7, schematic, sign-off run of 2026-12-25), against the 1.3 V limit. The gate of an on switch sits at vdig, and its source and drain were pulled to ground through 20 kohm. The two switch terminals follow the common-mode content of the bases through the unit caps and dip up to about 80 mV below their bias, which took the pair over the limit. vdig can be at 1.26 V at any corner, so typical would have reached about 1.34 V.

Each bit's bias divider now has a third rppd from vdig (xrlift, w=0.5u, l=180u), which holds the switch terminals of an on bit at 0.1 vdig and leaves an off bit at 0.54 vdig. In the stress run at fast_cold, 1.57 V and 1.26 V (schematic, 2026-12-25) the terminals of an on switch stay between 0.06 and 0.22 V and the largest voltage from gate to source or drain is 1.19 V. The lift raises the on-state conductance of one unit from 127 to 153 uS at typical, about 20% more on resistance.

With the terminals lifted, the gate line of bit 3 became the worst pair during start-up, which is described in doc/failures/bank-gate-line-start-up.md.
