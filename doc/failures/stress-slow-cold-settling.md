# Stress run not settled at slow_cold

With the class-AB buffer merged, the stress bench at slow_cold, vcc 1.57 V and vdig 1.26 V stopped with "amplitude not settled: 0.827813 then 0.842064" (tail code 7, band 0, whole signoff run in the working tree, schematic, 2026-12-25). The differential base swing of the vtune 1.3 V case fell from 1.02 V at 4 ns to 0.91 V at 19 ns, still about 0.3% a nanosecond at 20 ns, so the last two 2 ns windows of a 20 ns run differed by more than 1%. The cause of the slow drift was not isolated.

The stress runs now last 30 ns. The settle check is unchanged. The stress bench alone at slow_cold (schematic, 2026-12-25) then settled and gave 1.2635 V for vce_peak and 1.2963 V for mos_peak, and the closing CI run gave the same figures.
