# Start-up overshoot from the precharged bias line

The stress bench failed at typical and 1.57 V, tail code 7, band 0 and vtune 0.2 V. ngspice stopped at 1.07 ns with a timestep too small in the core transistor Q1, whatever the integration method or the maximum step. The record up to that point showed the differential amplitude at 1.45 V peak, almost twice its settled value of 0.77 V, with the base of Q1 at 2.3 V, about 0.76 V above its collector.

The reference was gated by en. While en was low, the bias line and its 0.9 pF decoupling rested at vcc, and after the en edge the reference diode took about 2 ns to pull the line down to its 0.85 V operating level. In the meantime every tail leg ran with excess base drive, and the amplitude overshot to 1.9 times its final value before it settled (1.5 V run of the same case, schematic, 20 ns). With the decoupling cap removed the overshoot was still 1.47 times, with the ringing described in bias-line-ringing.md.

The reference now runs while en is low, so the line and its cap already sit at their operating level at the en edge. Its emitter switch is held on from vdig and remains only as a copy of the leg switches. The overshoot in the same 1.5 V case fell to 1.10 times, and oscillation begins about 0.5 ns later (4 ns runs of that case, schematic). The cost is the reference current while en is low, 150 uA by design. Together with the buffer dividers, an operating point of the whole macro at typical with en low (schematic, 2026-12-25) draws 0.50 mA from vcc and 0.11 mA from vdig. The specification has no row for the current of a disabled macro.

That fix still needed vdig. With vcc up and vdig still at ground, the emitter switch of the diode is off, so the line and its cap rise to vcc and a power-up in which en rises with vdig starts from the precharged line. The tail reference is now a PTAT reference that runs from vcc alone, and the gate of its replica switch comes from a divider at 0.8 vcc instead of vdig. In the reference bench at fast_cold (schematic, 2026-12-25), vcc ramps to 1.57 V in 1 us with vdig at ground. The bias line then rests at 0.891 V, its level with en high, and stays at least 0.658 V below vcc while vdig and en rise over 10 ns with band 15 and tail code 7. The oscillation settles to 0.04% between the last two 2 ns windows, with peaks of 1.201 V VCE and 1.285 V across an lv MOS pair. An operating point of the whole macro at typical with en low (schematic, 2026-12-25) now draws 0.76 mA from vcc and 0.11 mA from vdig, of which the reference takes about 0.42 mA.
