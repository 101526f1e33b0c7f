# Extracted core oscillates 5 to 6% low

With the extracted core in place of the schematic core, the macro oscillates well below the schematic. The runs below are frequency runs of the whole macro (trapezoidal at 0.5 ps, start near full swing, tail code 4), once with the schematic core and once with the core netlist from tools/extract_core.py, on 2026-12-25.

| Corner | Band | vtune (V) | Schematic (GHz) | Extracted (GHz) | Change |
|---|---|---|---|---|---|
| typical | 8 | 0.75 | 24.083 | 22.942 | -4.7% |
| typical | 0 | 1.3 | 25.920 | 24.328 | -6.1% |
| slow_cold | 0 | 1.3 | 25.125 | 23.643 | -5.9% |

The highest frequency of the drawn core at slow_cold is then below the 23.8 GHz bottom of the tuning range, so no band trim can reach 24.5 GHz there.

The cause is capacitance that the schematic's estimated wire loads (9 fF on each base, 4 fF on each emitter) leave out. Magic finds 71.3 fF on bp, of which 31.9 fF go to ground and 12.3 fF to emp, and 55.5 fF on emp, of which 19.6 fF go to ground. Most of the base figure is the substrate capacitance of the cap bottom plates that sit on the base net (the two 30 um coupling caps and the 15 unit caps a side), which the cap_cmim model does not carry. The emitter figure comes from the Metal5 emitter sheet, the bottom plate of C1 and the 40 um emp and emn lines down to the legs. Moving those lines from 0.5 to 1.3 um off the vbias line took 1.9 fF off each emitter. Each unit top plate node carries about 4 fF, and the varactor gate nets carry 18.3 fF, most of it on the 51 um Metal3 run to the gate feed resistor.

The layout alone cannot recover this. A shorter varactor gate run, a narrower base spine and a tail placed closer to the emitters would save a few fF a side. The tank must be re-centred against the extracted core, with the bottom-plate capacitance counted in the bank and coupling cap values or the coil made smaller. This is open.
