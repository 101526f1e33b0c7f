# Noise run refused by the KLU solver

After the sign-off header selected `.option klu` for every run, the noise bench at typical stopped with "Noise simulation is not (yet) supported with 'option KLU'" and gave no phase-noise figure (signoff sim noise, extracted core, 2026-12-25). ngspice 45 runs .noise only with its sparse solver.

The noise deck now gives `option sparse` in its control block before the .noise (benches/noise.py). The next run read -102.57 dBc/Hz at typical, the figure of the earlier sign-off, and the other corners ran as well. Every other analysis of the project runs with KLU, which reads the same frequency to ten digits in a tuning run and halves the run time of the extracted core.
