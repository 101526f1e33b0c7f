# Frequency runs that failed at their first steps

The tuning bench stopped at fast_cold in its first run (band 0, tail code 7, vtune 0.2 V, schematic) with a timestep too small at 4.7 ps. Frequency runs started with the bases forced 0.3 V above and below vcc while the emitters sat at their operating point, which put about 1.07 V across the base-emitter junction of a core transistor at -40 C. With 0.2 V the same deck completed, and the oscillation still reaches its settled amplitude well inside the 1.5 ns before the frequency is read. Every run that starts from an initial condition now uses 0.2 V.

At slow_hot the same bench stopped after its run of band 3 had completed, because the log held a "singular matrix" warning. The warning came from the first attempt at the operating point, and ngspice then converged by gmin stepping and ran the transient to the end. The log check now accepts that warning when the log also shows a stepping method that completed. Without such a line the warning still fails the run, and both cases are unit tests (tests/cases/singular_recovered.log, tests/cases/singular_unrecovered.log).
