# Stress run stopped in steady state at fast_cold

The stress run at fast_cold and 1.57 V (band 0, vtune 0.2 V, tail code 7, schematic) stopped at 3.09 ns with a timestep too small in the core transistor Q2, long after the amplitude had settled. At that point the bases swing from 1.02 to 2.12 V, so each base rises 0.55 V above its collector at vcc, which is the largest swing of any bench.

With the voltage tolerance of ngspice raised from 1 uV to 10 uV the same case ran past 3.09 ns and agreed with the failing record within 0.1 mV up to that point, but the full 20 ns run then stopped at 12.86 ns in the same transistor. With 10 uV and a current tolerance of 100 pA in place of 1 pA the 20 ns run completed, but after the detector's bias leg gained its trickle resistor the same settings stopped at 3.42 ns, and the trapezoidal method and a tighter reltol failed as well. The outcome of the tolerances alone turned on small changes elsewhere in the netlist. A maximum step of 0.5 ps, half the print step, completed that 20 ns run in every setting tried (default tolerances, 10 uV alone, and 10 uV with 100 pA), at about 10% more run time. The command-bench decks keep gear integration and set vntol to 10 uV and abstol to 100 pA. Both tolerances are far below every figure that the benches read, and 100 pA is 1e-4 of the smallest trickle current.

The next case of the same bench (band 0, vtune 1.3 V) still stopped at 16.55 ns with all of these settings. It completed once the seeded noise current across the tank was removed, and in one run with the noise sampled every 5 ps instead of every 1 ps at the same density. The noise of every start-up run is now sampled every 5 ps, which keeps 95% of the 4kTG density at 24 GHz and reaches 100 GHz, above the common-mode resonances, but this alone did not cure the stop, as the next paragraph shows.

With the 5 ps noise the same case still stopped, now at 5.37 ns, at the positive peak of the base, where the base-emitter voltage of Q2 reached 1.0 V and its base-collector junction 0.65 V forward. A truncation tolerance (trtol) of 1 in place of the default 7, which takes smaller steps through that peak, ran the case past the point of failure, as did the trapezoidal method and a reltol of 1e-3. The stress bench now runs with trtol of 1 and a maximum step of 0.5 ps, at about twice the run time. The other command benches keep the default trtol and no step limit, with the vntol and abstol above, because none of them drives the core this hard, and the step limit doubled the run time of the kvco bench.

That the bases rise 0.65 V above the collectors at fast_cold and tail code 7 is itself a design weakness. The tail current at code 7 is 4.27 mA there against 3.61 mA at typical, and the core is in hard saturation at each peak. It is noted here and left open.
