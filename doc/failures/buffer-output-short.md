# Buffer output short of 315 mV

The first buffer took bp through two emitter followers, ac-coupled between them, into 50 ohm. In the CI run of 2026-12-25 (schematic) the trimmed output at tail code 7 was 196.6 mV at typical, 158.2 mV at slow_cold, 106.4 mV at slow_hot and 273.1 mV at fast_cold, and every corner ran out of codes. The chain had a gain near 0.53 from base amplitude to out peak at 0.4 V a side. Three losses were found:

- the coupling cap between the followers against the input of the second one,
- the fixed sink, which left the output follower close to cut-off at the negative peak of a 300 mV swing into 50 ohm,
- the base swing itself. Settled runs of the whole macro at 27 C and 1.5 V (typical, band 8, schematic) gave 151, 245, 302 and 329 mV a side at tail codes 1, 4, 6 and 7, so the bases reach about 0.25 V at the middle of the DAC and not the 0.4 V that a gain near 0.75 would need.

The output now comes from one follower whose base sits on bp through a 25 ohm stopper, with a matching dummy on bn. Each follower has a class-AB lv NMOS sink whose gate is ac-coupled to the other follower, so the sink pulls hardest at the negative peak of its own side. A 10 ns transient of the buffer alone with the drive of benches/buffer_tran.sp (0.3 V per base through 50 ohm, typical) gives a gain of 0.96 from bp to out, against 0.62 for the first buffer and 0.77 for one follower with a fixed sink.

A gain near 1 does not reach 315 mV from 0.25 V a side. The cross-coupled sinks make the input conductance of the buffer negative, about -1.1 mS a side at 24.15 GHz, and this raises the tank amplitude. The output table of tools/output_table.py (27 C, 1.5 V) puts the output at code 4 at 282.6 mV for tt (band 7), 251.9 mV for ss (band 2) and 301.3 mV for ff (band 14), and the trim at typical picks code 5. The negative conductance is held there by the base stoppers. Without them it was -1.6 mS a side, and with npn sinks it reached -2.8 mS (doc/failures/buffer-sink-npn-stops.md). Each step in that direction raises the swing at fast_cold and tail code 7, where the sink drain is already above its limit (doc/failures/buffer-sink-drain-stress.md).

Open for the ss process, whose curve reaches only 302.3 mV at code 7. A tank amplitude about 10% higher at the middle codes, from the tail or the core, would bring ss to code 6.
