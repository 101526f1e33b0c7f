# Bent resistors refused by LVS

The first cut folded the long resistors to save area. The varactor gate feeds (80 um), the gate bias divider (62 and 38 um) and the well feed (40 um) were rppd PCells with one bend, and the start-up resistors and the eight leg trickles (100 um each) were rhigh PCells with three bends.

Both extractions report such a device differently from the schematic. Magic measures the centreline and adds 1.18 um at every bend of a 0.5 um resistor, so a folded 80 um rppd read 81.18 um. Shortening the legs to compensate satisfied Magic, but the kit's KLayout deck, which runs the LVS once the svaricap is in the cell, reports the PCell's own leg length and bend count (xrgbot as rppd w=0.5 l=18.41 b=1 against l=38 in the schematic). A match would then need the schematic to carry each PCell's leg length and bends, and the schematic is not changed to suit the layout (signoff run of the core configuration on schematic copies, 2026-12-25).

Every resistor is now straight. The gate feeds and the divider run down a column just outside the bank's bias lines, the trickles each have a column outside the supply lines, the well feed lies along the top edge and the start-up resistors along the bottom edge. The cell grew from 33,151 to 36,865 um2, and LVS matches in the same run.
