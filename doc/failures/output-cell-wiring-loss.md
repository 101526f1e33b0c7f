# Drawn output cell loses out swing in its wiring

The first extraction of elvnr_output (Magic's wiring capacitance and the series resistance of the base feeds and output lines, tools/extract_output.py) gave less swing than the schematic it was drawn from. benches/output_cell.py drives both bases of the cell alone with 0.34 V at 24.15 GHz and compares three netlists: the full extraction, the same devices and wire resistance without the wiring capacitance, and the schematic. The sign-off run of signoff/elvnr_output.toml on 2026-12-26, with the sink diode at its old width of 2.55 um, read these figures from the extracted cell against the devices without wiring capacitance:

| Figure | Least loss | Greatest loss | Worst corner |
|---|---|---|---|
| out peak into 50 ohm | 5.5% | 15.3% | slow_cold, 244 mV against 288 mV |
| detector reading | 14.6% | 22.1% | slow_cold |

The devices alone matched the schematic within 1% on both figures, so the loss lay in the wiring capacitance and not in the drawing of the devices.

## Cause

Hand runs at slow_cold on 2026-12-26, each with the wiring capacitance of one group of nets put back on the devices-only netlist, split the 44 mV of out peak: the sink gate lines gp and gn about 15.5 mV, outi about 12 mV, outn about 10 mV, out about 8 mV and the detector nets about 2 mV. The gate lines run from the generator on the right across the cell to both sinks, and their capacitance to ground divides the ac coupling from the other follower's emitter, so each sink pulls less on the down swing. outi and out carry Magic's capacitance of the wide output line and of the emitter strip under the 1.5 pF output cap.

## Fix

The gate lines cannot be shortened without moving the generator between the followers, where the centre vrep feed runs. The sinks were given more current instead: the sink gate generator's diode nmos xmd went from 2.55 to 2.2 um, a sink to diode width ratio of 18.2 in place of 15.7, in the schematic and in the drawing. That took the out peak of the extracted cell at slow_cold from 244 to 259 mV at a cost of about 0.8 mA.

The sign-off run of the working tree on 2026-12-26 (extracted cell, sink diode 2.2 um) reads:

| Corner | Out peak, extracted (mV) | Out peak, devices (mV) | Loss | Reading loss |
|---|---|---|---|---|
| typical | 293.3 | 311.1 | 5.7% | 16.0% |
| slow_cold | 258.8 | 294.9 | 12.2% | 20.8% |
| slow_hot | 269.8 | 290.6 | 7.1% | 16.8% |
| fast_cold | 300.2 | 316.3 | 5.1% | 16.0% |
| fast_hot | 289.9 | 305.1 | 5.0% | 13.0% |

The reading's loss is taken out by the detector table, which is now generated from the macro with both cells extracted (tools/detector_table.py), so the trim converts the extracted cell's reading. The out swing that remains is judged by the macro's output rows on both extracted cells.
