# Base level clamp at 1.49 V from collector to emitter

The first clamp of vrep had its npn13G2 (xqc) with the collector straight on vrep and the emitter at ground. The stress bench at fast_cold, 1.57 V and vdig 1.26 V (schematic, 2026-12-25) then gave vce_peak 1.4931 V on xqc, at 1.14 ns in the case of band 0 and vtune 1.3 V, against the 1.5 V limit. vrep stands near 1.45 V there and rises a few tens of mV while the oscillation grows.

A 1 kohm rppd in the collector was tried next. It only helps while the clamp carries a few hundred uA, and at typical and 1.57 V, where the clamp carries less, the same bench found 1.4748 V on xqc at 0.25 ns.

The collector now returns to vrep through a diode-connected npn13G2, which drops one VBE at any current, with an rhigh trickle from the collector to ground. In hand runs of the stress case (band 0, vtune 1.3 V, 8 ns) the collector of xqc stays under 0.72 V at typical and under 0.61 V at fast_cold. The clamp level does not move, because xqc acts as a current sink.
