# Supply current still rising 12 ns after en

With the class-AB buffer first biased from a 155 uA mirror and 5.2 kohm gate resistors, the supply bench at typical stopped with "amplitude not settled: 0.948563 then 0.958281" (band 0, tail code 7, schematic, 2026-12-25). The same deck run to 24 ns showed the supply current rising from 10.8 mA at 2 ns to 20.2 mA at 12 ns and 21.2 mA at 24 ns, and the gate bias node of the sinks rising from 0.67 to 0.87 V over the same time.

The mirror charges the two gate networks (290 fF of coupling cap and about 80 fF of gate each) from the en edge, and 155 uA needs about 4 ns to bring 0.75 pF to 0.87 V, followed by the 1.9 ns time constant of the gate resistors. The sink current, and with it the tank amplitude, follows that ramp.

The mirror now has a ratio of 4 into a diode nmos of w=4u, so about 0.6 mA charges the gates, and the gate resistors are 2 kohm. The same 24 ns run then gives 20.3 mA at 12 ns and 20.45 mA at 24 ns, and the supply bench reads 20.47 mA.
