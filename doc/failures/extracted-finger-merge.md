# Finger merge with nf moved the band-0 frequency

The first merge of the extracted core's parallel MOS fingers wrote each set as one device with the summed width, summed diffusion areas and perimeters, and ng (the kit's nf) set to the finger count. The trim's band-0 frequency run then read 25.1555 GHz against 25.0184 GHz on Magic's netlist (typical, tail code 4, vtune 0.75 V, trapezoidal at 0.5 ps, hand runs of 2026-12-26), 0.55% high, while band 15 moved by 0.01%. Moving the small couplings to ground alone moved it by 0.00003%.

The cause is the off capacitance of the bank switches. A four-finger switch alone, at 24 GHz with its source and drain at 0.7 V and the gate at 0, showed 6.999 fF as four devices and 5.505 fF as one device with ng=4. The kit's subcircuit hands given areas and perimeters to the model unchanged, and the model splits the junction of a multi-finger device between its gate edge and its isolation edge in its own way, so the summed perimeters no longer describe the same junction. Adding perimeter did not close the gap, and the real part of the admittance differed by a factor of two as well.

The merge now writes one instance with m= and the mean area and perimeter of each net, which keeps each finger's own geometry. The same switch then gives the same admittance on and off at three drain levels and the same drain current to six digits, and the band-0 run reads 25.018357 GHz (doc/run-time.md).
