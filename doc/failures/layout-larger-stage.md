# Layout of the larger-stage attempt

The attempt with C1 and Ce at twice their size (doc/model.md, attempt on the drawn core) met four layout failures on the way, each found by `make extract` or `signoff run signoff/elvnr_core.toml` (2026-12-26).

- The tail legs hang below C1, so the taller caps pushed the bottom leg into the PTAT reference, and LVS found the bit enables g0 to g2 shorted to ground and vbias. The stage row, and with it everything above, moved up by the caps' extra height instead.
- The TopVia1 array that joins the emitter to Ce ended 1.62 um from the larger C1's top plate, against 1.64 um (TM1.b). The array ends 0.1 um earlier.
- Unit caps grown toward the outside put their bottom plates onto the Metal5 strip that joins the coupling caps to the base, and LVS found four unit nodes on bp. They grew toward the switch instead.
- A switch of nine fingers ends with a drain on the b side, whose Metal1 came 0.17 um from node b's bias link (M1.b, M1.e, M2.e). Ten fingers end with a source there again.

The attempt was not kept, so none of these fixes is in the drawn core.
