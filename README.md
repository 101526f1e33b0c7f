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

Every figure below comes from one run of `.ci/run` on a clean clone of this revision (2026-12-25, 34 minutes on 8 cores). The rows of signoff/elvnr.toml are simulated on the schematic of every block, with the core's estimated wire loads. The corners are typical (tt, 1.5 V, 27 C, vdig 1.2 V), slow_cold (ss, 1.43 V, -40 C, vdig 1.14 V), slow_hot (ss, 1.43 V, 105 C) and fast_cold (ff, 1.57 V, -40 C, vdig 1.26 V), with resistors, capacitors and HBTs at their matching corners. The stress rows run every corner at vcc 1.57 V and vdig 1.26 V. Rows that need codes run the production trim at 27 C, 1.5 V and vdig 1.2 V with the corner's process and hold those codes at the corner. The trim picked band 6 and tail code 5 at typical, band 0 and tail code 6 at both slow corners, and band 13 and tail code 4 at fast_cold.

| Row | Limit | typical | slow_cold | slow_hot | fast_cold | Status |
|---|---|---|---|---|---|---|
| function_typical (GHz) | 22.5 to 26 | 23.88 |  |  |  | met |
| function_corners (mV) | at least 100 | 288.0 | 198.3 | 195.7 | 349.0 | met |
| tuning_low (GHz) | at most 23.8 | 23.638 | 23.668 | 23.639 | 23.605 | met |
| tuning_high (GHz) | at least 24.5 | 24.638 | 24.716 | 24.551 | 24.702 | met |
| band_overlap (%) | at least 25 | 653 | 565 | 541 | 804 | met |
| conductance_ratio | at least 2 | 2.48 | 3.39 | 2.25 | 2.64 | met |
| common_mode_stability | 0 unstable resonances | 0 | 0 | 0 | 0 | met |
| startup_time (ns) | at most 10 | 2.75 | 4.40 | 3.64 | 1.98 | met |
| vce_peak at 1.57 V, vdig 1.26 V (V) | at most 1.5 | 1.260 | 1.264 | 1.169 | 1.340 | met |
| mos_peak at 1.57 V, vdig 1.26 V (V) | at most 1.3 | 1.357 | 1.296 | 1.291 | 1.402 | open at typical and fast_cold |
| output_corners (mV) | 250 to 400 | 324.0 | 268.3 | 300.3 | 312.1 | met |
| output_mismatch (mV), 30 samples | 250 to 400 | 280.4 to 336.9 | | | | met |
| trim_landing (tail steps) | at most 0.5 | 0.30 | 1.84 | 0.55 | 0.09 | open at slow_cold and slow_hot |
| supply_current (mA) | at most 26 | 21.13 |  |  |  | met |
| model_agreement (%) | at most 3 | 1.01 | 1.31 | 1.17 | 0.69 | met |
| reference_start | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 | met |
| sequence_vce_peak (V) | at most 1.5 |  |  |  | 1.265 | met |
| sequence_mos_peak (V) | at most 1.3 |  |  |  | 1.263 | met |
| sequence_settled (%) | at most 1 |  |  |  | 0.044 | met |
| phase_noise, stretch (dBc/Hz) | at most -90 | -102.1 | -102.9 | -99.6 | -103.2 | met |
| kvco_low, stretch | at least 0.5 | 0.941 | 0.887 | 0.927 | 0.922 | met |
| kvco_high, stretch | at most 1.5 | 1.216 | 1.259 | 1.200 | 1.229 | met |

The verdict of that run is SIGNOFF OPEN, and every row that fails stands in signoff/pending with its reason. The planted faults coil_coupling_sign, tail_startup_off and model_bias_point_frequency were caught. The phase noise is a Leeson estimate from .noise at the bias point and the loaded tank Q, not a periodic noise analysis. trim_landing, common_mode_stability and the reference and sequence rows are the project's own. The conductance bench counts the buffer's negative input conductance of about 1.05 mS a side in the tank (doc/failures/conductance-hot.md). Frequency runs integrate by the trapezoidal rule at 0.5 ps (doc/frequency-step.md).

The drawn core is judged by signoff/elvnr_core.toml in the same run. DRC shows no error in the kit's KLayout deck, the project's extracted netlist passes pex, the own row core_tail_match finds the tail current of the extracted core within 0.002% of the schematic at every corner, and the planted layout fault layout_leg_via_open is refused by the extraction. LVS stays open, because the schematics still hold the estimated wire loads, and the macro's rows are not yet run on the extracted core. With it, the macro oscillates about 6% low (doc/failures/layout-tank-capacitance.md).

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

runs the unit tests and the same macro run. The macro is simulated with the drawn core, so both first run `make extract`, which draws the core into build/layout/elvnr_core.gds (`make layout`) and builds its extracted netlist in build/extracted_own/. These steps need PYTHON_EXE to name a Python that has the klayout module. CI (.ci/run) sets up the environment, runs `make extract` and `make test`, then `signoff run signoff/elvnr_core.toml` for the drawn core and `signoff run signoff/elvnr.toml` at every corner, and prints signoff/pending.

`make sweep` runs every band at 12 vtune points at every corner, tail code 4, into doc/results/sweep.txt, and `make plots` draws the typical curves of that file into doc/tuning.png. Its frequency runs use the trapezoidal rule at 0.5 ps like the benches (doc/frequency-step.md). The committed files come from one such run on 2026-12-25, from the schematic, with no failed run, which took 18 minutes on 8 cores while one stress bench ran beside it. The least overlap of adjacent bands in that sweep is 539% of a band step (slow_hot, bands 7 and 8).
