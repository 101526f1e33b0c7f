# Coil coupling against the differential current

The first lumped coil wrote both half windings from their outer end to the centre tap. The mutual coupling of 0.4 then subtracted in the differential mode, so each side saw about 47 pH instead of 110 pH, and a stand-in tank oscillated at 36.9 GHz instead of near 24 GHz.

The second half is now written from the centre tap to bn, in the direction of the differential current, so the coupling aids it. With the windings turned, an .ac of that coil alone at 24.15 GHz read 114.5 pH a side (typical, schematic), before the coil was reduced to 81 pH a side to suit the bank. The same slip is kept as the planted fault coil_coupling_sign, which the function bench must catch.
