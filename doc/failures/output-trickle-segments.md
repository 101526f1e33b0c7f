# Trickle resistors drawn in segments read higher than the schematic

The first comparison of the drawn output cell's devices with its schematic (benches/output_cell.py, devices and wire resistance without wiring capacitance, sign-off run of signoff/elvnr_output.toml on 2026-12-26) put the detector reading of the drawn devices further from the schematic than the out peak, with the schematic's trickles written as single 100 um devices.

## Cause

Each 100 um rhigh trickle of the buffer and the detector (the clamp collector, the output and dummy emitters, the sink gate source and the detector bias and bleed sinks) is drawn as five straight 20 um segments in series under the hold caps, and xrg as two 9 um halves, so that every resistor stays straight and fits its field. The kit's rhigh model adds the resistance of its contact ends to each device, so five segments carry five pairs of ends where one 100 um device carries one, about 2% more resistance each. LVS matches series resistors of one width only when the schematic has the same segments, and the extraction keeps each segment, so the drawn cell's trickles were larger than the schematic's.

## Fix

The schematics (circuits/elvnr_buffer.sp, circuits/elvnr_detector.sp) write each trickle as the five 20 um segments and xrg as its two halves, as drawn. In hand runs of the same bench on 2026-12-26 that removed about 1.4 percentage points of the reading's difference. The sign-off run of the working tree on 2026-12-26 reads the extracted devices within 0.58 to 0.92% of the schematic on the reading and 0.28 to 0.53% on the out peak at the five corners.
