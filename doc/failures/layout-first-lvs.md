# Drawing faults found by the first LVS

The first complete drawing of the core (2026-12-25) differed from the schematic in three places, which Magic's extraction against schematic copies without the varactor showed.

- The vdig rail of each bank driver row ended on Metal3 over the vdig line without a via, and the left vdig line of the tail bit enables was not joined to the right one, so the 8 driver pmos and the 9 pmos of the bit enables had no supply. A Via2 now lands every row on its line, and the two lines are joined along the top edge.
- The diode strap of qr3 took its via to Metal4 at the height of the emitter strap, which shorted vbias to er3 and put the replica switch across the bias line. The via now sits on the collector end of the strap.
- The end contact of the well feed resistor lay on a leg of rvn, and the two were extracted as one 244 um resistor. The well feed was moved along the top edge.

After these fixes the device and net counts match except the emitters of the 13 npn13G2, which Magic alone reports unconnected and signoff mends.
