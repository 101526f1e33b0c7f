# Buffer bias switch above 1.3 V while en is low

The stress bench at typical and 1.57 V found 1.59 V from drain to source of the en switch at the foot of the output follower's base divider (xmbot, band 0, vtune 1.3 V, schematic). While en is low the divider carries no current, so the switch drain rises to vcc through the two 60-square rppd legs, with the gate at ground. Every other lv MOS device of that run stayed at or below 1.28 V.

The switch now sits under a second sg13_lv_nmos whose gate is tied to vdig. While en is low that cascode stops conducting once its source reaches about vdig less one threshold, so neither device sees more than about 0.8 V. With en high both conduct, and the extra resistance moves the output follower's base by about 1 mV.
