# Tail bit inputs kicked above vdig by the en edge

On the extracted core the stress bench gave mos_peak 1.3275 V at typical, 1.3300 V at slow_cold and 1.3287 V at slow_hot (vcc 1.57 V, vdig 1.26 V, signoff run of 2026-12-25 in the working tree), against the 1.3 V limit. The worst pair was gate to drain of the lower nmos of the tail bit-0 NAND, with its drain at ground, and the peak came at 0.24 ns, on the en edge. The tail bit inputs are driven through 1 kohm in the benches, and in the drawing en ran on Metal3 beside each of them for 24 um, 0.3 um apart, which Magic extracts as 3.6 fF. The en edge then lifted each bit input 67 mV above vdig.

In rows 0 and 1 the en line now starts at its vertical Metal2 line (ENABLE_X) instead of the left edge, and in row 2 the en pin comes in on a track of its own, 1.7 um clear of the bit input. The coupling fell to about 1.1 fF (1.55 fF on tail2), and the stress bench gives mos_peak 1.2911, 1.2954, 1.2916 and 1.2916 V at typical, slow_cold, slow_hot and fast_cold (single benches of 2026-12-25, extracted layout).
