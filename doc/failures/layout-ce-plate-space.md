# Ce's plate too close to the emitter strap (M5.f)

On each side of the core, the Metal5 strap that takes the emitter from C1's bottom plate to the TopVia1 array under Ce's top plate stood 0.225 um from Ce's own Metal5 bottom plate, over a 15.5 um run. That plate is 16.4 um wide, and the kit asks 0.6 um of space beside a line wider than 10 um over a run of more than 10 um (M5.f). The cause is that Ce was placed by a fixed gap to C1 (4.7 um) and not from the strap's edge, so the space followed from the two cap sizes and the strap width, and nothing in the script held it. The kit's KLayout deck, as the sign-off runs it, reported no M5.f error on that layout. The break was found with a KLayout space check using projection metrics beside the parts of each merged metal wider than 10 um (a check run by hand on build/layout/elvnr_core.gds, 2026-12-27, not part of the project).

Ce is now placed from the strap's edge: layout/elvnr_core.py names the edge strap_x1 and sets Ce's plate 0.625 um from it, 5.1 um out from C1. Ce's ground stack and the TopMetal1 bridge to its top plate follow it, and the strap keeps both columns of TopVia1. The same hand check finds no pair under the wide-line space on Metal1 to TopMetal2 in either cell, and `signoff run signoff/elvnr_core.toml` ends SIGNOFF PASS (2026-12-27).

The move takes 1.9 fF of each emitter's capacitance to ground (21.3 fF against 23.2 fF, `make extract`) and raises the frequencies by 7 to 8 MHz (CI run of revision 21d5fb7, extracted core and output cell). A fast part's band bottom at 105 C, vcc 1.57 V and vdig 1.14 V reads 23.7982 GHz, 1.8 MHz inside 23.8 GHz (`make crossings` on revision 21d5fb7, doc/crossings.md).
