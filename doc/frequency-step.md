# Frequency step

Integration error of a transient shows up as frequency, and at 24 GHz it is larger than a band step. Every run that reads a frequency integrates by the trapezoidal rule with a 0.5 ps step (elvnr/runs.py). The kvco bench integrates by the trapezoidal rule at 1 ps, because it only forms ratios of frequencies to their band mean, where a uniform scale cancels.

The table comes from one run of `python tools/frequency_step.py` (schematic, typical, band 8, tail code 4, vtune 0.75 V, 2026-12-25) with the frequency run of the benches (start near full swing, 1.5 ns of settling, 1 ns of measurement). The error is taken against the gear run at 0.125 ps. The machine was loaded by other runs, so the times only compare the methods.

| Method | Step (ps) | Frequency (GHz) | Error (%) | Run time (s) |
|---|---|---|---|---|
| gear | 1 | 23.9192 | -0.736 | 5.8 |
| gear | 0.5 | 24.0475 | -0.204 | 9.3 |
| gear | 0.25 | 24.0838 | -0.053 | 18.5 |
| gear | 0.125 | 24.0966 | 0 | 40.3 |
| trapezoidal | 1 | 24.0457 | -0.211 | 4.7 |
| trapezoidal | 0.5 | 24.0820 | -0.061 | 7.2 |
| trapezoidal | 0.25 | 24.0939 | -0.011 | 12.0 |

Both series fall with the square of the step. Extrapolated from their two finest runs they converge at 24.101 GHz (gear) and 24.098 GHz (trapezoidal), so the trapezoidal rule at 0.5 ps reads about 0.07% low, within the 0.1% that the frequency runs need, for 1.2 times the run time of gear at 1 ps.

The trapezoidal rule advances an oscillator of angular frequency w by 2 atan(w h/2) a step h, so a run held at the step reads w (1 - (w h)^2/12), 0.047% or 11 MHz low at 24 GHz and 0.5 ps, close to the 0.06% of the table. The tuning bench and the tuning crossing of tools/crossings.py report the converged frequency: runs.converged_frequency inverts that law on the reading at 0.5 ps (measure.trapezoidal_frequency). For the fast part of the tuning crossing, at band 14, tail code 5 and vtune 0.2 V, the corrected figures at 0.5, 0.25 and 0.125 ps are 23.78984, 23.78998 and 23.79002 GHz, where the raw readings are 23.77877, 23.78721 and 23.78932 GHz (hand runs, extracted core, 2026-12-27). The trim still decides on the raw reading at 0.5 ps, against its 24.2 GHz target; the model bench, whose limit is 3%, and the kvco, pushing and pulling benches, which take ratios or differences, also read it raw.

The function deck integrates in the same way at 0.5 ps. The table above was made with the start that held the bases apart and with windows of 1.5 and 1 ns. The frequency runs of the benches now start from a charge kick at the bias point, settle for 0.75 ns and measure over 0.5 ns, because the old start left the varactor gates off their bias (doc/failures/frequency-start-varactor-bias.md, doc/run-time.md). The start-up and supply runs keep gear at their own steps. The output, detector and amplitude runs integrate by the trapezoidal rule at 2 ps and the stress runs at 1 ps, because gear's numerical damping read the settled output 2% low (doc/run-time.md).
