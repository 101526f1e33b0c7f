# Stress run stopped in steady state at fast_cold

The stress run at fast_cold and 1.57 V (band 0, vtune 0.2 V, tail code 7, schematic) stopped at 3.09 ns with a timestep too small in the core transistor Q2, long after the amplitude had settled. At that point the bases swing from 1.02 to 2.12 V, so each base rises 0.55 V above its collector at vcc, which is the largest swing of any bench.

With the voltage tolerance of ngspice raised from 1 uV to 10 uV the same case ran past 3.09 ns and agreed with the failing record within 0.1 mV up to that point, but the full 20 ns run then stopped at 12.86 ns in the same transistor. With 10 uV and a current tolerance of 100 pA in place of 1 pA, or with 10 uV and the trapezoidal method, the 20 ns run completed. The command-bench decks now keep gear integration and set vntol to 10 uV and abstol to 100 pA. Both are far below every figure that the benches read, and 100 pA is 1e-4 of the smallest trickle current.
