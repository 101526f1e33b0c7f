# Larger tail current with the previous buffer

The larger varactor of the band-bottom fix loses more, so at the same codes the output fell and the ss part reached only 312 mV at tail code 7 in the output table. The tail reference's resistor went from 3.1 to 2.54 um, which raises every tail code by about 1.2 times. With the previous buffer the sign-off run of the working tree (extracted core, 2026-12-26) then read 27.16 mA of supply at code 7 against at most 26 mA, and mos_peak read 1.3647 V at fast_hot, 1.3355 V at slow_hot and 1.3028 V at typical, gate to source of the buffer's sinks xmp and xmn at band 0, vtune 1.3 V and 1.57 V. The buffer's sinks take their bias from the same PTAT line, so they had grown by the same 1.2 times, and the larger base swing at code 7 reached their gates through the 600 fF couplings.

The fix is the leaner buffer (doc/failures/buffer-lean.md): a lighter dummy side, a 1:2 sink mirror and a clamp level that does not rise with temperature. In the next run the supply read 21.98 mA and mos_peak at most 1.2918 V at every corner.
