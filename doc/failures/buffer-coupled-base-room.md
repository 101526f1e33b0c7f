# Output room lost with the first ac-coupled follower bases

The first buffer with ac-coupled follower bases had 600 fF coupling caps, 5.2 kohm of rhigh from each base to vrep, a 400 ohm feed of vrep from vcc and the clamp set about 50 mV lower than now. It kept the 25 ohm stoppers, the Nx=12 followers and a 6 fF wire load on the follower side of each coupling cap. In benches/buffer_tran.sp (schematic, 2026-12-25) the out peak fell from 302.1 to 274.8 mV at slow_cold and from 365.6 to 331.8 mV at typical, the input conductance rose from -1.05 to -0.74 mS a side at typical and the input capacitance from 31.8 to 35.7 fF.

At slow_cold outi sat at 0.482 V against 0.535 V with the bases on bp. The base current dropped 33 mV across the 5.2 kohm, and vrep stood 26 mV under vcc, because the clamp already carried about 37 uA at 1.43 V. The lower end of outi is set by the sink, which stops near 0.25 to 0.29 V, so the whole drop came off the swing. The bias resistor also loads the base at 24.15 GHz, and the 6 fF on the follower side added about 5 fF at the tank.

Two sink changes were tried at slow_cold against this buffer. A sink of w=56u at the same current (diode w=5.6u) gave 255 mV, because the room at the bottom follows the sink current and not its width. The same sink with the diode kept at w=4u gave 297.5 mV, but the buffer then draws about 40% more.

The present buffer has 1 pF coupling caps, 2.75 kohm bias resistors, a 294 ohm feed, the clamp set higher, 15 ohm stoppers, Nx=10 followers and 600 fF sink gate coupling. It gives 291.8 mV at slow_cold and 349.1 mV at typical, -0.99 mS and 31.6 fF at typical (same bench).
