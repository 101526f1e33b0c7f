# Bank unit of 3.1 um caps and a w=14u switch in the drawn core

The drawing of the present unit failed DRC three times before it passed, and the old unit figure it replaced turned out to be low. The runs were `signoff run signoff/elvnr_core.toml --only drc` on the layout of 2026-12-26.

| Rule | Where | Cause | Fix |
|---|---|---|---|
| TM1.b | the bit 3 decoupling plate beside its island link | The block plate started 0.5 um inside the caps, but a 9.7 um cap draws its own TopMetal1 0.44 um inside, so the cells' plates stood 0.06 um proud of the block plate and left a 0.42 um notch against the link. | The block plate starts 0.4 um inside the caps and covers the cells' own plates. |
| TM1.b | between the plates of two bits | At a row pitch of 10.5 um the 9.7 um caps left 1.6 um between the plates of two bits, under the 1.64 um space. | The rows are 10.6 um apart. |
| MIM.e | the bit 3 island link | The link had moved to the gap above a unit row, which put its TopMetal1 in the 0.9 um gap between two rows of decoupling caps, 0.08 um from a MIM edge. | The bit 3 link crosses at row 2, where its TopMetal1 lies over a cap of its own bit. |

The earlier figure of 8.79 ohm a side for the unit stack counted the stack's own Via1 array on both sides. On node a that array joined only the bias resistor, and the drains reached the stack's Metal2 through one Via1 each, so the path of node a was nearer 11.8 ohm. tools/extract_core.py now traces each unit node and counts only the cuts that join it, and every drain carries five Via1.

In the idle-core runs that set the unit resistors to zero, a value of 1 uohm stopped the operating point at fast_hot with a timestep too small in the tail's npn. The runs use 1 mohm.
