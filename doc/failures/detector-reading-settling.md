# Detector reading not settled at 16 ns

With the class-AB buffer in place, the output bench at typical stopped in the trim with "level not settled: 0.171022 then 0.172913" (detector run at band 7, tail code 4, schematic, 2026-12-25). The out peak had settled by 3 ns, but det minus det_ref still rose by 1% a ns at 16 ns.

The detector base is ac-coupled from outi through 100 fF and biased through 24 kohm of rhigh. The step at outi at the start of a run, which is larger with the new buffer, moved the base by about 130 mV, and the base recovered with a time constant of about 4 ns. Tripling the bleed current (465 uA) hardly changed the settling.

The bias resistor is now 6 kohm. The base recovers within about 1.5 ns, the reading moves about 0.3% a ns at 16 ns, and the output bench at typical runs through the trim. The detector table was regenerated with the new resistor.
