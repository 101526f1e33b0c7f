# Output sink drain above 1.3 V at fast_cold

The class-AB buffer has sg13_lv_nmos sinks (w=40u, ng=8) under both followers, with each gate ac-coupled to the opposite follower through 290 fF. Its first cut, with 40 ohm base stoppers, gave 1.399 V from drain to source of the output sink xmp in the stress bench at fast_cold, 1.57 V and vdig 1.26 V (tail code 7, band 0, vtune 1.3 V, schematic, 2026-12-25), against the 1.3 V limit. The drain is outi, and the bulk is the substrate, so the same voltage stands from drain to bulk. vce_peak was 1.353 V on the output follower. The present buffer, with 25 ohm stoppers, gives 1.411 V on the same device and 1.333 V of vce_peak in the same bench.

In that run the bases swing 0.70 V a side (0.85 to 2.26 V), and outi runs from 0.21 to 1.35 V once settled and reaches 1.399 V during start-up. The swing comes from the tail, which gives 4.3 mA a side at code 7 at -40 C and 1.57 V (operating point of the tail alone, legs at vcc - 0.6 V) against 3.6 mA at typical. The push-pull sinks also give the buffer a negative input conductance (-0.8 mS a side in the first cut, -1.1 mS now), which raises the tank amplitude at every corner.

npn13G2 sinks, which are held to 1.5 V, were tried next (doc/failures/buffer-sink-npn-stops.md) and stopped the stress run. The buffer keeps the lv NMOS sinks. A cascode does not help, because any lv NMOS whose drain is outi sees outi against the substrate.

A hand run of the same stress case with the tail at code 3 (about 2.9 mA a side at -40 C, close to what the PTAT reference will give at code 7) keeps outi below 1.224 V once settled, but outi reaches 1.365 V at 1.14 ns, during the start-up overshoot, while the sink gates are still charging (benches/stress.py at fast_cold with its tail code changed, present buffer, schematic).

The follower bases are now ac-coupled from bp through 1 pF and sit on vrep, a level that follows vcc up to about 1.45 V at -40 C and about 1.5 V at 27 C and rises slowly above it. At 1.57 V outi sits near 0.55 V at fast_cold and 0.64 V at typical in place of 0.68 and 0.72 V, and the start-up peak of outi falls with it. The same stress bench at fast_cold gives 1.230 V on the drain of xmp (band 0, vtune 1.3 V, at 1.14 ns, schematic, 2026-12-25), and the worst lv MOS pair of the macro is then a tail inverter at 1.288 V. The common-level bump of ct still reaches outi, because the coupling cap passes it, so the margin under 1.3 V is about 70 mV.
