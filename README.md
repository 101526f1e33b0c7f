# elvnr

elvnr is a trimmed voltage-controlled oscillator for the 24 GHz industrial radar band (23.8 to 24.5 GHz), a hard macro on IHP SG13G2. Its negative resistance comes from a pair of npn13G2 transistors whose bases sit on the resonant node and whose emitters see a capacitance to ground, so that the base terminal shows -gm/(w^2 C1 Ce). A centre-tapped coil closes the loop, a 4-bit binary bank of MIM capacitors and a pair of accumulation varactors tune it, and a 3-bit tail DAC biased from a PTAT reference sets the current. One base drives an emitter follower with a class-AB sink into 50 ohm, a matching follower loads the other base, and a peak detector reads the buffer output for the production trim. The core (stage, bank and tail) is drawn as one cell of 153.0 by 252.5 um (doc/layout.md, doc/layout.png).

```
            vcc ── rct (rppd, no decoupling) ── coil centre tap
                  ┌──────────── coil ──────────────────────────┐
                  │                                             │
   vtune ──► bank + varactors across bp/bn ◄── band[3:0]        │
                  │                                             │
        bp ──┬── Q1 (C at vcc)                Q2 (C at vcc) ──┬── bn
             │   │ C1 (B-E)                   C1 (B-E) │      │
             │  emp ── Ce ── gnd          gnd ── Ce ── emn    │
             │   │                                      │     │
             │   └─── PTAT tail DAC (3 bit) ◄── tail[2:0], en │
             │                                                │
          EF buffer, class-AB sink ── out (50 ohm)       dummy EF
                        │
                  peak detector ── det, det_ref
```

## Results

Every figure below comes from the schematic, from one run of `.ci/run` (`signoff run signoff/elvnr.toml`) on a clean clone of this revision, 2026-12-25. The corners are typical (tt, 1.5 V, 27 C, vdig 1.2 V), slow_cold (ss, 1.43 V, -40 C, vdig 1.14 V), slow_hot (ss, 1.43 V, 105 C) and fast_cold (ff, 1.57 V, -40 C, vdig 1.26 V), with resistors, capacitors and HBTs at their matching corners. The stress rows run every corner at 1.57 V. Rows that need codes run the production trim at 27 C, 1.5 V and vdig 1.2 V with the corner's process and hold those codes at the corner, which picked band 6 or 7 at typical, band 1 at both slow corners and band 13 at fast_cold, with tail code 7 everywhere.

| Row | Limit | typical | slow_cold | slow_hot | fast_cold | Status |
|---|---|---|---|---|---|---|
| function_typical (GHz) | 22.5 to 26 | 24.03 | | | | met |
| function_corners (mV) | at least 100 | 163.1 | 124.8 | 55.3 | 254.3 | open at slow_hot |
| tuning_low (GHz) | at most 23.8 | 23.609 | 23.619 | 23.582 | 23.519 | met |
| tuning_high (GHz) | at least 24.5 | 24.713 | 24.755 | 24.603 | 24.689 | met |
| band_overlap (%) | at least 25 | 646 | 559 | 546 | 760 | met |
| conductance_ratio | at least 2 | 2.26 | 2.86 | 1.61 | 2.60 | open at slow_hot |
| common_mode_stability | 0 unstable resonances | 0 | 0 | 0 | 0 | met |
| startup_time (ns) | at most 10 | 1.39 | 1.99 | 2.26 | 1.00 | met |
| vce_peak at 1.57 V (V) | at most 1.5 | 1.378 | 1.368 | 1.153 | 1.454 | met |
| mos_peak at 1.57 V (V) | at most 1.3 | 1.281 | 1.211 | 1.237 | 1.325 | open at fast_cold |
| output_corners (mV) | 250 to 400 | 196.6 | 158.2 | 106.4 | 273.1 | open |
| output_mismatch (mV), 30 samples | 250 to 400 | 177.5 to 203.3 | | | | open |
| trim_landing (tail steps) | at most 0.5 | 5.4 | 7.9 | 12.5 | 1.6 | open |
| supply_current (mA) | at most 26 | 17.25 | | | | met |
| model_agreement (%) | at most 3 | 0.53 | 0.51 | 0.65 | 0.49 | met |
| phase_noise, stretch (dBc/Hz) | at most -90 | -101.5 | -102.3 | -94.8 | -105.6 | met |
| kvco_low, stretch | at least 0.5 | 0.846 | 0.787 | 0.842 | 0.849 | met |
| kvco_high, stretch | at most 1.5 | 1.242 | 1.253 | 1.223 | 1.250 | met |

The verdict of that run is SIGNOFF OPEN: every row that fails stands in signoff/pending with its reason, and the planted fault coil_coupling_sign was caught by function_typical. The phase noise is a Leeson estimate from .noise at the bias point and the loaded tank Q, not a periodic noise analysis. trim_landing is the project's own row for the distance of the trimmed output from 315 mV. Frequency runs start near full swing and measure over 1 ns after 1.5 ns of settling. A comparison made with an earlier revision of the schematic showed them reading about 0.2% higher than runs of 16 ns. It was not repeated for this revision.

Nothing is drawn or extracted yet, so every figure is from the schematic with estimated wire loads.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vcc | supply | 1.43 to 1.57 V | core, buffer, detector, bias |
| vdig | supply | 1.14 to 1.26 V | control level for en, band and tail |
| gnd | ground | 0 V | one ground, tied to the substrate |
| en | input | vdig CMOS | high enables the core, the buffer and the detector |
| band[3:0] | input | vdig CMOS | bank code, band[3] is the MSB; a higher code lowers the frequency |
| tail[2:0] | input | vdig CMOS | tail current code, binary weighted |
| vtune | input | 0.2 to 1.3 V | varactor control, a higher voltage raises the frequency |
| out | output | RF | single-ended, AC-coupled on chip, drives 50 ohm to ground |
| det, det_ref | output | DC | detector output and its replica; the tester reads det minus det_ref |

While en is low the PTAT reference keeps running from vcc, so the bias line never rests at vcc, and the bank's bias dividers draw from vdig. The specification has no row for the current of a disabled macro, and this revision has no bench for it.

## Files

| Path | Contents |
|---|---|
| circuits/ | one block a file: elvnr_stage, elvnr_bank, elvnr_tail, elvnr_core, elvnr_coil, elvnr_buffer, elvnr_detector and the macro elvnr |
| benches/ | ngspice decks (function, supply, block benches) and the command benches of the sign-off |
| elvnr/ | measurements, the production trim, the detector table and the core model |
| layout/ | the klayout.db script that draws elvnr_core |
| signoff/ | the sign-off configurations of the macro and of the drawn core, the locked limits and the list of open items |
| tools/ | corner files for hand runs, the generators of the detector and output tables, the extraction of the drawn core, the band sweep, the step-halving run and the plots |
| doc/ | block notes, the design review and one note for each design failure |

## Running

A fresh machine needs ngspice, make, Python 3 with venv, the IHP SG13G2 PDK under PDK_ROOT, and the `signoff` command. `signoff` is the project's sign-off and a tool this project needs: only a last line of SIGNOFF PASS is signed off. Every make target creates the Python environment in build/venv from requirements.txt when it is missing.

    make function

simulates the whole macro at typical (band 8, tail 4, vtune 0.75 V, from the en edge) and prints its frequency, output swing and common-mode content, and

    make test

runs the unit tests and the same macro run. `make layout` draws the core into build/layout/elvnr_core.gds and `make extract` builds its extracted netlist in build/extracted_own/. Both need PYTHON_EXE to name a Python that has the klayout module. CI (.ci/run) sets up the environment, runs `make test` and `make extract`, then `signoff run signoff/elvnr_core.toml` for the drawn core and `signoff run signoff/elvnr.toml` at every corner, and prints signoff/pending.

`make sweep` runs every band at 12 vtune points at every corner, tail code 4, into doc/results/sweep.txt, and `make plots` draws the typical curves of that file into doc/tuning.png. Its frequency runs use the trapezoidal rule at 0.5 ps like the benches (doc/frequency-step.md). The committed files come from one such run on 2026-12-25, from the schematic, with no failed run, which took 18 minutes on 8 cores while one stress bench ran beside it. The least overlap of adjacent bands in that sweep is 539% of a band step (slow_hot, bands 7 and 8).
