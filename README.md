# elvnr

elvnr is a trimmed voltage-controlled oscillator for the 24 GHz industrial radar band (23.8 to 24.5 GHz), a hard macro on IHP SG13G2. Its negative resistance comes from a pair of npn13G2 transistors whose bases sit on the resonant node and whose emitters see a capacitance to ground, so that the base terminal shows -gm/(w^2 C1 Ce). A centre-tapped coil closes the loop, a 4-bit binary bank of MIM capacitors and a pair of accumulation varactors tune it, and a 3-bit tail DAC biased from a PTAT reference sets the current. One base drives an ac-coupled emitter follower, biased from a clamped level and with a class-AB sink, into 50 ohm, a matching follower loads the other base, and a peak detector reads the buffer output for the production trim. The core (stage, bank and tail) is drawn as one cell of 153.0 by 252.5 um (doc/layout.md, doc/layout.png).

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

The rows of signoff/elvnr.toml are simulated with the drawn core: elvnr_core is a leaf cell with its layout, and the macro runs on its extracted netlist (Magic's wiring capacitance, the varactor and the series resistance of the tank wiring, with parallel fingers merged and couplings under 0.3 fF off the rf path moved to ground, `make extract`, doc/run-time.md). The coil, buffer and detector are schematics. The corners are typical (tt, 1.5 V, 27 C, vdig 1.2 V), slow_cold (ss, 1.43 V, -40 C, vdig 1.14 V), slow_hot (ss, 1.43 V, 105 C, vdig 1.14 V), fast_cold (ff, 1.57 V, -40 C, vdig 1.26 V) and fast_hot (ff, 1.43 V, 105 C, vdig 1.14 V), with resistors, capacitors and HBTs at their matching corners. The stress rows run every corner at vcc 1.57 V and vdig 1.26 V. Rows that need codes run the production trim at 27 C, 1.5 V and vdig 1.2 V with the corner's process and hold those codes; it picked band 6 and tail code 5 at typical, band 1 and tail code 5 at both slow corners, and band 13 and tail code 5 at both fast corners.

Every figure below comes from one run of `.ci/run` on a clean clone of revision a408a93 (2026-12-26, empty HOME, under /usr/bin/time), which took 29 minutes 48 s of wall time and 10,389 s of CPU time (10,227 s user and 162 s sys) on this 8-core machine and ended SIGNOFF PASS for signoff/elvnr_core.toml and SIGNOFF OPEN for signoff/elvnr.toml, every failure being on the pending list. The analog rows come from the extracted core, the logic rows from the RTL in Icarus, and the flow rows from the routed block of the band-search logic. CI must fit 120 minutes on a 2-core machine, so its CPU time is held within 12,000 s (doc/run-time.md).

| Row | Limit | typical | slow_cold | slow_hot | fast_cold | fast_hot | Status |
|---|---|---|---|---|---|---|---|
| function_typical (GHz) | 22.5 to 26 | 23.932 |  |  |  |  | met |
| function_corners (mV) | at least 100 | 261.2 | 181.7 | 174.9 | 305.7 | 298.1 | met |
| tuning_low (GHz) | at most 23.8 | 23.740 | 23.719 | 23.730 | 23.627 | 23.898 | open at fast_hot |
| tuning_high (GHz) | at least 24.5 | 24.630 | 24.646 | 24.547 | 24.578 | 24.740 | met |
| band_overlap (%) | at least 25 | 585 | 523 | 505 | 709 | 729 | met |
| conductance_ratio | at least 2 | 1.956 | 2.619 | 1.850 | 1.895 | 1.409 | open at typical, slow_hot, fast_cold and fast_hot |
| common_mode_stability | 0 unstable resonances | 0 | 0 | 0 | 0 | 0 | met |
| startup_time (ns) | at most 10 | 4.44 | 7.07 | 5.75 | 3.19 | 2.76 | met |
| vce_peak at 1.57 V, vdig 1.26 V (V) | at most 1.5 | 1.2958 | 1.2924 | 1.2541 | 1.3408 | 1.2655 | met |
| mos_peak at 1.57 V, vdig 1.26 V (V) | at most 1.3 | 1.2909 | 1.2918 | 1.2915 | 1.2913 | 1.3266 | open at fast_hot |
| output_corners (mV) | 250 to 400 | 310.0 | 265.1 | 276.9 | 297.8 | 281.8 | met |
| output_mismatch (mV), 30 samples | 250 to 400 | 279.7 to 328.0 | | | | | met |
| trim_landing (tail steps) | at most 0.5 | 0.17 | 1.81 | 1.35 | 0.59 | 1.17 | open at slow_cold, slow_hot, fast_cold and fast_hot |
| supply_current (mA) | at most 26 | 23.81 |  |  |  |  | met |
| model_agreement (%) | at most 3 | 0.50 | 0.14 | 0.45 | 0.94 | 0.81 | met |
| reference_start | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | met |
| sequence_vce_peak (V) | at most 1.5 |  |  |  | 1.2988 |  | met |
| sequence_mos_peak (V) | at most 1.3 |  |  |  | 1.2682 |  | met |
| sequence_settled (%) | at most 1 |  |  |  | 0.012 |  | met |
| phase_noise, stretch (dBc/Hz) | at most -90 | -102.76 | -103.73 | -100.12 | -104.01 | -99.61 | met |
| kvco_low, stretch | at least 0.5 | 0.835 | 0.860 | 0.874 | 0.781 | 0.888 | met |
| kvco_high, stretch | at most 1.5 | 1.310 | 1.342 | 1.272 | 1.360 | 1.251 | met |
| logic_bench (failed checks) | 0 | 0 |  |  |  |  | met |
| logic_reset (unknown outputs) | 0 | 0 |  |  |  |  | met |
| flow_violations | 0 | 0 |  |  |  |  | met |
| flow_slack_slow (ns) | at least 0 | 0.252 |  |  |  |  | met |
| flow_slack_fast (ns) | at least 0 | 0.1036 |  |  |  |  | met |

Every row that is open stands in signoff/pending with its reason. The conductance ratio on the extracted core is short because the coil had to come down to 72.9 pH for the drawn core's wiring capacitance (doc/failures/extracted-conductance.md), and at fast_hot, where the amplitude in units of VT falls, it is 1.409. At fast_hot the ff part trimmed to band 13 also starts its band at 23.898 GHz, 98 MHz above 23.8 GHz, and the buffer's sink nmos xmp sees 1.3266 V across drain and source at 1.57 V. Of the five planted faults of signoff/elvnr.toml, four are caught in that run (coil_coupling_sign and coil_inductance_digit by function_typical, model_bias_point_frequency by model_agreement, logic_tie_upper by logic_bench). tail_startup_off is not, because the PTAT reference starts from leakage without its start-up circuit (doc/design_review.rst), and it is listed. The phase noise is a Leeson estimate from .noise at the bias point and the loaded tank Q, not a periodic noise analysis. trim_landing, common_mode_stability and the reference and sequence rows are the project's own. Frequency runs start from a charge kick at the macro's bias point and integrate by the trapezoidal rule at 0.5 ps (doc/frequency-step.md, doc/failures/frequency-start-varactor-bias.md), and every run uses the KLU solver but the .noise run, which ngspice only runs with its sparse solver.

The benches took these wall times in that run, summed over their run folders, all corners of a bench at once and beside the others: output with its 30 samples 35 minutes, stress 31, kvco 28, tuning 25, startup 7, flow 7, function 7, reference 6, model 2, supply 2, conductance and noise under 2, logic under a minute; the trim of each corner ran once, in the tuning bench, and the other benches took it from build/runs. The spec group took 21 minutes and the faults 7. What each change saved, and the runs that show each figure held, are in doc/run-time.md.

The drawn core is judged by signoff/elvnr_core.toml: DRC shows no error in the kit's KLayout deck, LVS matches, the project's extracted netlist passes pex, the own row core_tail_match finds the tail current of the extracted core within 0.001% of the schematic at every corner, and the planted layout fault layout_leg_via_open is refused by the extraction (SIGNOFF PASS in the same run). The cell is 153.0 by 252.5 um. The datasheet is doc/datasheet.md.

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
| rtl/ | the band-search logic that drives band[3:0] from outside the macro (doc/logic.md) |
| flow/ | the settings and constraints of the stock OpenROAD flow for the band-search logic (doc/flow.md) |
| signoff/ | the sign-off configurations of the macro and of the drawn core, the locked limits and the list of open items |
| tools/ | corner files for hand runs, the generators of the detector and output tables, the extraction of the drawn core, the band sweep, the model records and band table, the step-halving run and the plots |
| doc/ | the datasheet (doc/datasheet.md), block notes, the design review and one note for each design failure |

## Running

A fresh machine needs ngspice, Icarus Verilog 13 (iverilog and vvp, for the band-search logic), Yosys, OpenROAD and OpenROAD-flow-scripts in FLOW_HOME (default /opt/orfs/flow, for the flow of the logic), make, Python 3 with venv, the IHP SG13G2 PDK under PDK_ROOT, and the `signoff` command. `signoff` is the project's sign-off and a tool this project needs: only a last line of SIGNOFF PASS is signed off. Every make target creates the Python environment in build/venv from requirements.txt when it is missing.

    make function

simulates the whole macro at typical (band 8, tail 4, vtune 0.75 V, from the en edge) and prints its frequency, output swing and common-mode content, and

    make test

runs the unit tests and the same macro run. The macro is simulated with the drawn core, so both first run `make extract`, which draws the core into build/layout/elvnr_core.gds (`make layout`) and builds its extracted netlist in build/extracted_own/. These steps need PYTHON_EXE to name a Python that has the klayout module. CI (.ci/run) sets up the environment, runs `make extract` and `make test`, then `signoff run signoff/elvnr_core.toml` for the drawn core and `signoff run signoff/elvnr.toml` at every corner, and prints signoff/pending.

The frequency and settled runs are kept in build/runs under the digest of their whole input (deck, included cells and header, .spiceinit and the ngspice binary), so a run that several benches make alike, such as the trim of a corner, is simulated once and copied into each bench's folder (doc/run-time.md). `make clean` empties it with the rest of build/.

`make records` runs the core model at every corner from block simulations of the extracted core, its frequency and KVCO over vtune and its negative conductance over the tail code, into doc/results/model_kvco.txt and model_conductance.txt with their plots, and `make bands` writes the band table of the band-search logic, benches/logic_bands.txt (doc/model.md). The run of 2026-12-25 took 4.8 minutes.

`make sweep` runs every band at 12 vtune points at every corner, tail code 4, on the extracted core, into doc/results/sweep.txt, and `make plots` draws the curves of every corner from that file into doc/tuning.png and the datasheet curves from the output table and the recorded noise runs. Its frequency runs use the trapezoidal rule at 0.5 ps like the benches (doc/frequency-step.md). The run of 2026-12-25 (revision 261abee, three workers, no failed run), made with the start that held the bases apart and not yet with the charge kick, took 66 minutes, and its least overlap of adjacent bands is 482% of a band step (slow_hot, bands 3 and 4).
