# Core layout

elvnr_core (stage, bank and tail) is the unit that will be drawn. It is not drawn yet. The rest of the macro (coil, buffer, detector and decoupling) stays schematic in the sign-off configuration of kind models.

## Drawing

The core will be drawn by a klayout.db script from the kit's PCells. The two halves mirror about the centre line. The tail legs are interleaved in common centroid, the bank units mirror across the line, and the base and emitter wiring is kept short and equal, because it sets rb and Ce. Substrate ties keep every N+ region outside a well within 20 um (LU.b). An own KLayout script measures LU.b and the wide-metal spacing rules.

## Extracted netlist

Magic does not extract the svaricap, so the core needs its own extracted netlist. It must match the schematic and carry:

- all of the wiring capacitance that Magic extracts, not a share of it
- the series resistance of the base, emitter, coil-pin and bank wiring, vias included

A netlist that drops the wire resistance reads a higher conductance ratio than the silicon (by a hand estimate, not a run, 0.3 ohm between the coil pin and the tank capacitors adds about 1.1 mS of tank loss), and one that holds half of the wiring capacitance reads a frequency too high by about 2.5% for 40 fF of wiring a side, more than the bank has to spare.

## Conductance of the extracted core

The extracted core is one unit, so its .ac into the base pair contains the bank and varactor loss together with the stage. The conductance bench must then run the same .ac a second time with the tail off, at the same band, vtune and frequency. That reading is the loss of the bank, the varactors and the idle stage. It is added to the tank conductance and subtracted from the first reading to give the negative conductance of the stage. On the schematic the bench drives the stage with its tail alone and counts the bank, varactor, buffer and detector loss in the tank.
