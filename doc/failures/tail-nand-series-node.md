# Tail bit nand series node below ground after a code change

The en cycle of the stress bench changes the tail code while en is low. With the gate lines shielded, it read 1.3997 V across drain and source of the en-input nmos of the bit-1 nand (xtail.xnand1.xna) when tail1 fell at 29 ns (fast_hot, vcc 1.57 V, vdig 1.26 V, extracted core, 2026-12-27).

With en low and the bit falling, both series nmos of the nand turn off, and the node between them floats. The falling gate of the bit's own device takes that node to -0.141 V through its overlap and its channel charge, while the nand output above it sits at vdig. The node keeps the level until leakage restores it, so the stress holds as long as en and the bit stay low.

Each series node now carries a cap_cmim of about 30 fF (4.5 um square, left of its nand row, bottom plate on the node and top plate on ground). A hand run of the same case with 15 fF on each node read -0.035 V and 1.2947 V, which left 5 mV. With the drawn 30 fF the stress bench at fast_hot reads -0.016 V on the node and 1.2832 V across the device.
