# Buffer output short of 315 mV at 0.4 V per base

At typical the buffer delivers about 210 mV peak into 50 ohm at 0.4 V peak per base, against the 315 mV target, and about 170 mV at slow_cold. Two losses were found in the schematic.

The first follower could not slew the interstage node on the falling edge of bp. With its npn sink at a fixed 0.9 to 1.9 mA the emitter of the first follower followed the rise but only half of the fall, because the interstage cap, the output follower input and the collector capacitance of the sink itself add up to roughly 100 fF. The sink base is now fed from vbias through 5 kohm and ac-coupled to the opposite base (bn for the bp follower, bp for the dummy), so the sink current rises when its follower falls. This raised the small-signal gain from bp to out from 0.62 to 0.78.

The output follower still compresses. Between b2p and outi it has a gain of about 0.8 small-signal and 0.74 at full swing into 50 ohm, set mostly by the model's emitter and base resistance and by the cap from outi to ground, so more device area or current gives little. The chain therefore stays near 0.53 from base amplitude to out peak at 0.4 V, and 0.6 V per base reaches only about 0.25 V out peak, so the detector table stops there instead of at 0.5 V.

The compression also makes the out peak far from linear in the base amplitude (gain 0.73 at 0.15 V per base, 0.53 at 0.4 V, 0.46 at 0.5 V), which the tail-ratio scaling of the trim assumes.

A third attempt raised the current of the first follower's sink. With benches/buffer_tran.sp at typical and 0.35 V per base (8 ns runs, schematic), the sink at Nx=6 gave 198 mV out peak, the sink at Nx=12 gave 213 mV for 1.3 mA more, and the sink at Nx=18 with the first follower at Nx=8 gave 214 mV for 2.2 mA more. The base loading grew from 32 to 45 and 61 fF, which would move the tuning range down, so the sink stays at Nx=6.

Open. Reaching 315 mV needs either more swing on the bases (about 0.55 V peak), a larger buffer budget than 10.5 mA, or a different output stage, and this must be decided at the architecture level.
