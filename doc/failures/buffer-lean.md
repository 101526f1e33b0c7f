# Lean buffer designs that fell short

The buffer was to draw at least 4 mA less at typical with 0.34 V per base, hold the input admittance of bp and keep its lv MOS pairs under 1.3 V at 1.57 V. Four designs on the way failed. Every figure here comes from benches/buffer_current.sp (schematic, 2026-12-26), with the bases driven at vcc from ideal sources and the figures settled over the last 2 ns of 14 ns.

## Less sink current alone

Both sinks were first brought down from 6.0 to 3.7 mA at rest at typical by a diode of w=6.5u in place of 4u, and in a second run to about the same current by a mirror of 1:2 at the old diode. The buffer then drew 9.3 to 9.5 mA at typical, but the gain from base to out fell from 0.918 to 0.80 at typical and from 0.798 to 0.62 at slow_cold. The lower end of outi rose from 0.297 to 0.389 V at typical. At 0.3 V of out peak the 50 ohm load returns 6 mA into outi at the negative peak, and a sink of 3.7 mA with the gate swing on top cannot take it, so the follower cuts off.

A wider sink at about the same current (w=60u, ng=12) did worse, with a gain of 0.770 at typical and 0.578 at slow_cold. Its larger gate takes a share of the 600 fF coupling, its drain adds capacitance at outi, and the input conductance went to -1.42 mS a side.

The output sink therefore stays at w=40u with most of its current (5.7 mA), and the saving comes from the dummy side.

## Dummy with a resistor in place of its sink

A dummy follower pulled down by 400 ohm of rppd (1.5 mA), with no load and 70 fF at each emitter to keep the input conductance, gave a gain of 0.827 at typical and 0.686 at slow_cold. The resistor cannot discharge the capacitance at outn on the falling edge, which is mostly the 600 fF coupling into the gate of xmp, so outn slews and the gate drive of the output sink falls. Without its own cross-coupled sink the dummy gave bn only -0.17 to -0.49 mS at typical for pull-downs of 150 to 400 ohm, against -0.96 mS before.

The dummy keeps an lv NMOS sink, w=14u, driven from outi through 100 fF.

## Lighter dummy on a full-size follower

A dummy with a sink of w=16u (2.3 mA), 240 fF of gate coupling and a load of 0.6 pF and 125 ohm on an Nx=10 follower held the admittance of bn within 1 fF and 0.1 mS of before, and the buffer drew 9.45 mA at typical. At fast_hot, 1.57 V and 0.63 V per base, however, outn reached 1.378 V against 1.307 V on outi, because the lighter follower drops a smaller VBE at the top of the swing, and outn is the drain of the dummy sink.

The dummy follower is now Nx=8, bqn is pulled about 60 mV under vrep by 65 kohm of rhigh, and the clamp holds vrep lower at high vcc. outn then tops out at 1.248 V in the same case.

## Smaller output follower

An Nx=6 output follower cut the top of outi by 56 to 63 mV at fast_hot, 1.57 V and 0.63 V per base. It also cut the input capacitance of bp by 6 to 9 fF, depending on the corner, which a 7 fF cap_cmim at bqp would have had to restore, and it lowered outi by 20 to 30 mV at every supply. With a dummy sink of w=12u the gain at slow_cold fell to 0.719 at 0.34 V per base.

The output follower stays at Nx=10. The clamp divider went from 11u over 88u to 6u over 18u instead. It lowers vrep by 50 to 70 mV at 1.57 V and 105 C but by only 8 to 19 mV at 1.43 V, where the clamp barely conducts. Divider ratios of 9.4u over 40u and 8u over 30u moved the clamp level by less than 20 mV at 105 C and were not enough.

## Settling of the output run

In the first sign-off run with the lean buffer on the extracted core, the output bench stopped at slow_cold with "amplitude not settled: 0.287195 then 0.283562", because its 5 ns run from the kick start ended while the output still fell by 1.3% a nanosecond. A 14 ns run at the same codes (band 1, tail code 6, extracted core, 2026-12-26) reads 298.9 mV in the first nanosecond, 283.6 at 4 ns, 279.3 at 6 ns, 277.6 at 8 ns and 276.4 at 13 ns, while the base amplitude moves only from 373 to 366 mV. The class-AB bias of the buffer follows the amplitude with a time constant near 2 ns. The previous buffer in the same core drifted 3% over the same time (318.4 to 308.0 mV), and a mirror of 1:3.5 with a 4.2 um diode in the lean buffer changed the drift only slightly (296.3 to 275.3 mV), so the drift was left in the buffer and the settled runs now last 8 ns, where the last two windows agree within 0.3% at slow_cold.
