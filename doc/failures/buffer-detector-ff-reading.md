# Trim at fast_cold off by the ff detector reading

With the ac-coupled follower bases the output bench at fast_cold (schematic, 2026-12-25, 80 s) trims to band 14 and tail code 4 and gives 279.08 mV, 1.149 tail steps from 315 mV. With the bases on bp the same bench gave 312.1 mV and 0.089 steps.

The trim run of that bench (27 C, 1.5 V, ff libraries) reads 190.4 mV at code 4, and the detector table, made at typical, turns it into 302.5 mV. The part itself gives 287.6 mV there, the ff point of the output table at code 4. The trim therefore takes the part to lie beyond the ff curve, which now sits only 5 mV above the tt curve at code 4, and extrapolates a code-4 peak close to the target.

The detector follows the positive peak of outi, while the out peak is half of the peak-to-peak value. outi now sits lower and its negative peak is flattened by the sink, which is the likely reason that the positive peak stands further above half the peak-to-peak value at ff than at tt. This has not been separated in a run.

Open. A detector table per process, or an outi level at 27 C closer to that of the bases on bp, would remove most of the error. The second conflicts with the start-up peak of outi at typical and 1.57 V.
