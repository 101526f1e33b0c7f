# Varactor well diode at the hot corner

Every transient of the macro at slow_hot stopped at its first timepoint with a timestep too small, blamed on the core transistor Q1. The same deck passed at 27 C and failed from about 55 C upwards, with either integration method, any step size and a changed gmin. Removing the bank let it run, and so did removing the varactor alone. One sg13_hv_svaricap with its bias, on its own at 105 C, failed in the same way, and ngspice then named the kit's well-to-substrate diode inside the device (dsubw).

The kit gives that diode a junction potential of 0.1 V and leaves the temperature law of its capacitance at the default (tlevc = 0), under which the junction potential falls by a few mV/K. Above about 50 C it is negative, and the operating point of the lone varactor at 105 C shows the diode capacitance as NaN. The model card also carries cta, the coefficient of the linear law (tlevc = 1), at 1e-6 per K.

Every deck that holds the varactor now selects the linear law for that diode with an altermod line in its control block (elvnr/spice.py places it in every command-bench deck, and the function, supply and bank decks carry it). In an operating point of one varactor with its bias (kit model in ngspice), both laws give the same 32.3 fF at 27 C, so typical results do not move. At -40 C the default law gave 30.3 fF and the linear law gives 32.3 fF. This diode sits between the well, which is fed from vtune and rests at the differential virtual ground, and the substrate, so it loads only the common mode. The kit itself is not changed.
