# Buffer bias switch above 1.3 V while en is low

The stress bench at typical and 1.57 V found 1.59 V from drain to source of the en switch at the foot of the output follower's base divider (xmbot, band 0, vtune 1.3 V, schematic). While en is low the divider carries no current, so the switch drain rises to vcc through the two 60-square rppd legs, with the gate at ground. Every other lv MOS device of that run stayed at or below 1.28 V.

A second sg13_lv_nmos with its gate on vdig was first put above the switch as a cascode. It held the switch itself near 0.8 V, but the cascode's own drain still rose to vcc, and the next stress run found 1.57 V from that drain to its bulk, which is the substrate at ground. No device whose bulk is the substrate can sit at the foot of a leg that rises to vcc, and an npn13G2 there would see 1.57 V from collector to emitter against the 1.5 V limit.

The divider now returns straight to ground and runs while en is low. It draws about 90 uA a side from vcc by its resistor values. With en low the whole macro draws 0.50 mA from vcc at typical (operating point, schematic). The specification has no row for the current of a disabled macro.

The detector's bias leg had the same fault in a milder form. Its en switch sits under an rppd, a diode-connected npn13G2 and a second rppd, and with no current in the leg the drain rose to 1.46 V at slow_cold and 1.57 V (stress bench, band 15, vtune 0.2 V, schematic). An rhigh of about 270 kohm across the switch now carries a few uA while en is low, which holds the drain near 0.8 V.
