# Trimmed output under 250 mV with vdig low and vcc high

A fast part with slow passives (ff MOS, wcs resistors and capacitors, bcs HBTs), trimmed at 27 C, 1.5 V and vdig 1.2 V with its own process, picks band 3 and tail code 4. Held at -40 C, vcc 1.57 V, vdig 1.14 V and vtune 0.2 V, it drove 236.0 mV into 50 ohm, under the 250 mV of the output rows. With vdig raised to 1.26 V the same part gave 260.3 mV, and with vtune raised to 0.75 V 258.4 mV (hand runs of the output bench's trim and settled run, extracted core with shielded gate lines and extracted output cell, 2026-12-27). The trim aims at 315 mV and lands up to half a tail step from it, so the drifts over temperature, vdig and vtune that follow add up to more than the 23% between the trim target and 250 mV.

The largest drift that the design can remove was vdig. The tail legs' emitter switches, the buffer's sink source and the detector's bias switch take their gate drive from en and the bit lines, that is from vdig, while the replica switch that sets the bias line had its gate at 0.8 vcc from a divider. The two come from separate regulators, so with vcc at 1.57 V and vdig at 1.14 V every switch had 116 mV less gate drive than the replica, and every current of the tail and the output chain fell. At typical the output moved by 33.5 mV over vdig's range (function bench at band 8, tail code 4, crossings of revision c528f93).

The replica switch now takes its gate from en, so it has exactly the legs' drive. A second replica switch of the same size, on while en is low, keeps the 0.8 vcc level for standby and for a vcc-first power-up, where vdig and en are still down. A small inverter of en, whose source and well sit on rg, selects between rg and ground for its gate, and an 80 fF cap_cmim on rg pays the gate charge when en falls. Without that cap rg dipped from 1.24 to 0.75 V and the bias line rose 0.12 V for about a nanosecond after en fell. With it the bias line rose at most 0.05 V at an en edge (stress bench, fast_hot, 2026-12-27).

The en rising edge then kicked the standby gate about 40 mV above rg through the inverter's overlap and channel charge, which put 1.2954 V across the inverter's nmos at slow_cold with vcc 1.57 V (CI run of revision 36c3f44). A cap_cmim of about 10 fF on the standby gate takes that to 1.2902 V (stress bench at slow_cold, 2026-12-27). A wider nmos made the kick larger (1.326 V without the cap in a 1.2 ns hand run of the first en edge), a smaller pmos or a second 10 fF gained 4 to 9 mV, and the cap costs recovery after en falls: the bias line now rises up to 0.10 V for about a nanosecond while en is low, when the legs are off.

The case now reads 258.7 mV (`make crossings`, doc/results/crossings_output.txt, 2026-12-27), and with vdig at 1.26 V 258.5 mV in a hand run, so the output no longer follows vdig. At typical the function bench moves by 3.0 mV over vdig's range. At the locked corners the old replica gate was already within 6 mV of vdig, so their rows move little.
