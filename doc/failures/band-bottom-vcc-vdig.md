# Band bottom of a fast part at vcc high and vdig low

A fast part (ff MOS with bcs resistors, capacitors and HBTs), trimmed at 27 C, vcc 1.5 V and vdig 1.2 V to band 14 and tail code 5, and then held at 105 C, vcc 1.57 V, vdig 1.14 V and vtune 0.2 V, ran at 23.8061 GHz, above the 23.8 GHz that the lowest frequency of the trimmed band may reach (tuning crossing of tools/crossings.py, converged frequency, both cells extracted, 2026-12-27). The five corners move vcc and vdig together, so no corner run had taken vcc to its top with vdig at its bottom.

## Cause

Two things raise the band bottom at that pair of supplies. The frequency rises with vcc through the junctions on the tank (doc/vco_figures.md, pushing), about 170 MHz/V at vtune 0.2 V, and the varactor's gate bias was 0.38 vdig, so a low vdig lowered the gate against the well on vtune and raised the frequency further. Since the replica switch that sets the bias line takes its gate from en (doc/failures/output-vdig-replica.md), the legs also run the replica's whole current at vdig 1.14 V and vcc 1.57 V, where before they ran less, and the larger swing adds about 11 MHz. Together they left the part about 6 MHz above the limit.

## Frequency of the runs

The frequency runs integrate by the trapezoidal rule at 0.5 ps, which reads an oscillator (w h)^2/12 low, about 11 MHz at 24 GHz. The tuning bench and the crossing now take the reading corrected for that (runs.converged_frequency). For this part, corrected figures at 0.5, 0.25 and 0.125 ps read 23.78984, 23.78998 and 23.79002 GHz, against raw readings of 23.77877, 23.78721 and 23.78932 GHz (hand runs with the codes of the crossing, after the fix below). The trim still decides on the raw reading: taken on the corrected one, the ss part moved from band 0 to band 1 and its output at slow_hot fell from 301.6 to 295.5 mV, out of its half-step landing.

## Fix

The varactor's gate bias now comes from a three-way divider: 0.2 vcc plus 0.131 vdig, with the rest to ground, which gives the same 0.457 V at 1.5 and 1.2 V (xrgvcc 59 um, xrgtop 90.4 um and xrgbot 17.43 um of rppd, half the source resistance of the old 62 and 38 um pair). When vcc rises the gate rises with it and the frequency falls, against the junctions that raise it, and vdig moves the gate by a third of what it did. At the five corners vcc and vdig move together, and the gate bias sits within 2 mV of where it sat before (1.8 mV higher at 1.43 and 1.14 V).

| Circuit | Band, tail | Frequency at vtune 0.2 V (GHz) | How run |
|---|---|---|---|
| gate bias 0.38 vdig | 14, 5 | 23.8061 | extracted core |
| 0.12 vcc + 0.231 vdig | 14, 5 | 23.7960 | extracted core, divider changed in the netlist |
| 0.2 vcc + 0.131 vdig (the fix) | 14, 5 | 23.7898 | extracted core, divider changed in the netlist |
| 0.2 vcc + 0.131 vdig, drawn | 14, 5 | 23.7898 | drawn and extracted core |
| 0.2 vcc + 0.131 vdig, drawn, Ce 0.625 um from the emitter strap (M5.f) | 14, 5 | 23.7982 | drawn and extracted core, `make crossings` on revision 21d5fb7 |

The present layout leaves the case 1.8 MHz inside the limit: moving Ce out from the emitter strap took 1.9 fF of the emitter's capacitance to ground.

The fix moves the output crossings by at most 1.1 mV: 257.6 against 258.7 mV at vcc 1.57 V and vdig 1.14 V, and 240.5 and 241.7 against 240.5 and 241.1 mV at vcc 1.43 V (doc/crossings.md).
