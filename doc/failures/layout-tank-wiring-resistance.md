# Tank wiring resistance of the drawn core

With the extracted core, the idle core (tail off, en low) loaded one base with 3.047 mS at slow_hot, band 0 and 24 GHz, against 1.558 mS on the schematic. With the added wiring resistors of the extracted netlist at zero it read 1.478 mS, so nearly all of the excess was series resistance of the tank wiring in front of about 0.55 pF of tank capacitance. The stage over tank ratio at the same point fell to 1.89 (.ac runs of the core alone on its 1 H chokes, tail code 7, 2026-12-25).

The base spine was a 4 um TopMetal2 strip from the coil pin to the base band, 0.393 ohm with TopMetal2 alone counted. The emitter stack stood on the 1.55 um emitter bar only (114 cuts a level, 0.257 ohm with the Metal5 sheet), and Ce was reached through one column of 16 TopVia1 (0.143 ohm).

The spine is now 15 um wide over the coupling caps, 7.9 um over the bank and 16.4 um over the drivers, and tools/extract_core.py counts every joined layer of the net in parallel along it, which gives 0.128 ohm from the pin to the base band. The emitter stack covers the collector band as well (418 cuts a level), the collector staying on Metal1 there, and Ce is fed through 38 TopVia1, which gives 0.128 ohm from the emitter bar to Ce. The idle core now reads 2.086 mS and the ratio 2.13 in the same runs.

Several other straps were drawn, extracted with Magic and dropped, because they added more capacitance than they saved loss.

| Change | Resistance | Added to bp |
|---|---|---|
| TopMetal1 under the spine over the drivers | -0.009 ohm | 6.6 fF |
| TopMetal1 in the bank column widened to x = -13.5 um | -0.012 ohm | 2.5 fF |
| Metal5 and TopMetal1 strip feeding the cvp bottom plate along its top edge | -0.004 ohm | 2.2 fF |
| spine inner edge at x = -3 um over the coupling caps | -0.035 ohm | 2.0 fF |
| base band stack raised by 2.1 um | base stack 0.458 to 0.286 ohm | 1.1 fF |
| unit stacks with 3 by 2 arrays | unit 11.79 to 8.79 ohm | 0.7 fF |

TopMetal1 costs most, because its sidewall and fringe capacitance to the cap plates beside it outweighs its sheet conductance. The remaining spine still costs 0.41 mS at slow_hot, and bp carries 8.8 fF more than before, of which 4.3 fF lies across the coupling cap.
