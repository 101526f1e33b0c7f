# Bank switch gate above 1.3 V at fast_cold

The stress bench at fast_cold and 1.57 V gives 1.325 V from gate to source and from gate to drain of the on bank switches (band 15, vtune 1.3 V, tail code 7, schematic), against the 1.3 V limit. The gate of an on switch sits at vdig, 1.26 V at this corner, and its source and drain are pulled to ground through 20 kohm, so the margin by design is 40 mV. The two switch terminals follow the common-mode content of the bases through the unit caps and dip about 65 mV below ground at each peak, which takes the pair over the limit. At typical (vdig 1.2 V) the same pair reaches 1.281 V.

Two fixes are possible and neither is built. The on-state bias of the switch terminals can be raised from 0 V to about 0.1 V by returning each bit's bias divider to a low reference instead of ground, which costs about 10% more on resistance. Alternatively the switch can be split into two stacked devices with a mid-point bias, as the plan allows where one device exceeds 1.3 V. The amplitude at fast_cold is also larger than elsewhere, because the tail current at code 7 is 4.27 mA there against 3.61 mA at typical.
