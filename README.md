# elvnr

elvnr is a trimmed voltage-controlled oscillator for the 24 GHz industrial radar band (23.8 to 24.5 GHz), a hard macro on IHP SG13G2. Its negative resistance comes from a pair of npn13G2 transistors whose bases sit on the resonant node and whose emitters see a capacitance to ground, so that the base terminal shows -gm/(w^2 C1 Ce). A centre-tapped coil closes the loop, a 4-bit binary bank of MIM capacitors and a pair of accumulation varactors tune it, and a 3-bit tail DAC biased from a PTAT reference sets the current. One base drives an ac-coupled emitter follower, biased from a clamped level and with a class-AB sink, into 50 ohm, a matching follower loads the other base, and a peak detector reads the buffer output for the production trim. The core (stage, bank and tail) is drawn as one cell of 159.4 by 262.5 um (doc/layout.md, doc/layout.png), and the buffer and detector as a second cell, elvnr_output, of 117.0 by 84.8 um (doc/layout_output.png).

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

The rows of signoff/elvnr.toml are simulated with both drawn cells: elvnr_core and elvnr_output are leaf cells with their layouts, and the macro runs on their extracted netlists (Magic's wiring capacitance, the varactor, the series resistance of the tank wiring, of the buffer's base feeds and of its output line, with parallel fingers merged and couplings under 0.3 fF off the rf path moved to ground, `make extract`, doc/run-time.md, doc/layout.md). The coil is a lumped model (circuits/elvnr_coil.sp). The corners are typical (tt, 1.5 V, 27 C, vdig 1.2 V), slow_cold (ss, 1.43 V, -40 C, vdig 1.14 V), slow_hot (ss, 1.43 V, 105 C, vdig 1.14 V), fast_cold (ff, 1.57 V, -40 C, vdig 1.26 V) and fast_hot (ff, 1.43 V, 105 C, vdig 1.14 V), with resistors, capacitors and HBTs at their matching corners. The stress rows run every corner at vcc 1.57 V and vdig 1.26 V. Rows that need codes run the production trim at 27 C, 1.5 V and vdig 1.2 V with the corner's process and hold those codes; it picked band 6 and tail code 5 at typical, band 0 and tail code 7 at both slow corners, and band 14 and tail code 5 at both fast corners.

Every figure below comes from one run of `.ci/run` on a clean clone of revision 21d5fb7 (2026-12-27, empty HOME, under /usr/bin/time, held to two cores of this machine), which ended SIGNOFF PASS for signoff/elvnr_core.toml and signoff/elvnr_output.toml and SIGNOFF OPEN for signoff/elvnr.toml, every failure being on the pending list. The tuning rows are converged frequencies, corrected for the trapezoidal rule's known fall, which puts them 11 MHz (at 23.8 GHz) to 12 MHz (at 24.5 GHz) above the raw readings that earlier revisions printed. In that revision Ce stands 0.625 um from the emitter strap beside C1 (M5.f, doc/layout.md), which took 1.9 fF of each emitter's capacitance to ground and raised the frequencies by 7 to 8 MHz against the run of revision 1d4a476. The mismatch samples differ from those of revision 1d4a476 (286.5 to 342.5 mV against 293.5 to 344.8 mV); the extraction numbered the core's device lines anew after the layout change, and how the sign-off's seeded draw falls on them was not looked into. The analog rows come from the macro with both cells extracted, the logic rows from the RTL in Icarus, and the flow rows from the routed block of the band-search logic.

| Row | Limit | typical | slow_cold | slow_hot | fast_cold | fast_hot | Status |
|---|---|---|---|---|---|---|---|
| function_typical (GHz) | 22.5 to 26 | 23.965 |  |  |  |  | met |
| function_corners (mV) | at least 100 | 272.6 | 202.4 | 194.8 | 311.7 | 301.8 | met |
| tuning_low (GHz) | at most 23.8 | 23.575 | 23.626 | 23.675 | 23.441 | 23.789 | met |
| tuning_high (GHz) | at least 24.5 | 24.699 | 24.808 | 24.706 | 24.647 | 24.827 | met |
| band_overlap (%) | at least 25 | 867 | 754 | 730 | 1070 | 1072 | met |
| conductance_ratio | at least 2 | 1.882 | 2.704 | 1.908 | 1.828 | 1.361 | open at typical, slow_hot, fast_cold and fast_hot |
| common_mode_stability | 0 unstable resonances | 0 | 0 | 0 | 0 | 0 | met |
| startup_time (ns) | at most 10 | 2.96 | 4.38 | 3.75 | 2.20 | 2.77 | met |
| vce_peak at 1.57 V, vdig 1.26 V (V) | at most 1.5 | 1.3080 | 1.2868 | 1.2851 | 1.3369 | 1.2861 | met |
| mos_peak at 1.57 V, vdig 1.26 V (V) | at most 1.3 | 1.2882 | 1.2902 | 1.2880 | 1.2879 | 1.2881 | met |
| output_corners (mV) | 250 to 400 | 308.7 | 285.5 | 302.0 | 312.8 | 292.1 | met |
| output_mismatch (mV), 30 samples | 250 to 400 | 286.5 to 342.5 |  |  |  |  | met |
| trim_landing (tail steps) | at most 0.5 | 0.21 | 1.13 | 0.48 | 0.07 | 0.79 | open at slow_cold and fast_hot |
| supply_current (mA) | at most 26 | 22.85 |  |  |  |  | met |
| model_agreement (%) | at most 3 | 0.39 | 0.12 | 0.13 | 0.69 | 0.73 | met |
| reference_start | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | met |
| sequence_vce_peak (V) | at most 1.5 |  |  |  | 1.3225 |  | met |
| sequence_mos_peak (V) | at most 1.3 |  |  |  | 1.2694 |  | met |
| sequence_settled (%) | at most 1 |  |  |  | 0.097 |  | met |
| phase_noise, stretch (dBc/Hz) | at most -90 | -104.21 | -105.80 | -101.15 | -106.02 | -99.86 | met |
| kvco_low, stretch | at least 0.5 | 0.834 | 0.765 | 0.843 | 0.832 | 0.845 | met |
| kvco_high, stretch | at most 1.5 | 1.317 | 1.399 | 1.284 | 1.356 | 1.279 | met |
| pushing, stretch (MHz/V) | at most 100 | 93.5 | 130.4 | 56.1 | 139.9 | 49.7 | goal missed at slow_cold and fast_cold |
| pulling, stretch (MHz) | at most 20 | 115.2 | 113.2 | 116.1 | 102.7 | 110.1 | goal missed at every corner |
| second_harmonic, stretch (dBc) | at most -20 | -25.21 | -15.00 | -20.74 | -24.45 | -38.84 | goal missed at slow_cold |
| logic_bench (failed checks) | 0 | 0 |  |  |  |  | met |
| logic_reset (unknown outputs) | 0 | 0 |  |  |  |  | met |
| flow_violations | 0 | 0 |  |  |  |  | met |
| flow_slack_slow (ns) | at least 0 | 0.252 |  |  |  |  | met |
| flow_slack_fast (ns) | at least 0 | 0.1036 |  |  |  |  | met |

Every row that is open stands in signoff/pending with its reason. The conductance ratio on the extracted core is short at four corners: the stage's real part is at most w Cs/2, the coil's loss grows with the tank's capacitance, and the coil loses Q when hot. A design study with the model (doc/model.md) and five attempts (doc/failures/extracted-conductance.md) show what closing it takes. The tank of this revision has a bank unit of Q 15 at fast_hot, a larger varactor that gives a fast part's band its bottom at 105 C (doc/failures/band-bottom-hot.md), and a leaner buffer (doc/failures/buffer-lean.md), which took mos_peak under 1.3 V at fast_hot and the supply from 23.8 to 22.0 mA, and together they cost the ratio 0.05 to 0.11 at every corner against the previous revision. The drawn output cell in place of the schematic buffer and detector, with its sinks at more current and the coil re-centred for its wiring (doc/failures/output-cell-band-shift.md, doc/failures/output-cell-wiring-loss.md), raised the ratio by 0.008 to 0.189, moved the trimmed output by -10.8 mV at typical and +7.5 to +20.6 mV at the other corners (the ff part now trims to tail code 5, the ss part to 7), and lowered the bottom of a fast part's band at fast_hot, which now reads 23.789 GHz on the converged frequency, 11 MHz inside 23.8 GHz. Of the five planted faults of signoff/elvnr.toml, four are caught (coil_coupling_sign and coil_inductance_digit by function_typical, model_bias_point_frequency by model_agreement, logic_tie_upper by logic_bench). tail_startup_off is not, because the PTAT reference starts from leakage without its start-up circuit (doc/design_review.rst), and it is listed. The phase noise is a Leeson estimate from .noise at the bias point and the loaded tank Q, not a periodic noise analysis. Pushing, pulling and the second harmonic are stretch rows of the project's own with the goals of a radar LO's datasheet (doc/vco_figures.md). Pulling misses its goal by five times, because one emitter follower gives the base little isolation from the load. Pushing meets its goal at typical, slow_hot and fast_hot and misses it at the cold corners, and the frequency now falls as vcc rises, since the varactor's gate bias takes a fifth of vcc (doc/failures/band-bottom-vcc-vdig.md). That divider keeps a trimmed fast part's band bottom at 23.798 GHz at 105 C, vcc 1.57 V and vdig 1.14 V, a crossing of supplies that the corners leave out, 1.8 MHz inside the limit. At the crossing of -40 C, vcc 1.43 V and vtune 0.2 V a fast part with slow passives drives 240.9 mV with vdig at 1.14 V and 241.9 mV at 1.26 V, under the 250 mV of the output rows, and the case is listed with three recorded attempts (doc/crossings.md, doc/failures/output-cold-low-vcc.md). The stress rows include an en cycle at tail codes 5 and 2 with the code changed while en is low (doc/failures/tail-gate-line-coupling.md, doc/failures/tail-nand-series-node.md), and the bias line is set by a replica switch on en (doc/failures/output-vdig-replica.md). trim_landing, common_mode_stability and the reference and sequence rows are the project's own. Frequency runs start from a charge kick at the macro's bias point and integrate by the trapezoidal rule at 0.5 ps, and the tuning figures are corrected for the rule's known fall of (w h)^2/12, about 11 MHz (doc/frequency-step.md, doc/failures/frequency-start-varactor-bias.md), and every run uses the KLU solver but the .noise run, which ngspice only runs with its sparse solver.

### Continuous integration

CI must fit 120 minutes on a 2-core machine, so its CPU time is held within 12,000 s (doc/run-time.md). This revision misses that on this machine today, and signoff/pending lists it. The run of `.ci/run` on a clean clone of revision 21d5fb7, held to two cores with taskset, took 3 hours 40 minutes 15 s of wall time and 25,770 s of CPU time (25,494 s user and 277 s sys), with `make crossings` on two other cores for its first 20 minutes. The run of revision 1d4a476, the same benches on netlists of the same size, held in the same way with nothing else on those two cores, took 1 hour 44 minutes 33 s and 12,147 s (12,050 s user and 97 s sys). The run of revision 70a4cc7, held to two cores in the same way, took 2 hours 15 minutes 48 s and 15,830 s (15,626 s user and 204 s sys). The run of revision 36c3f44 on all eight cores took 48 minutes 48 s and 18,039 s (17,802 s user and 237 s sys). The en cycle of the stress bench adds about 750 s of that. On the same day a frequency deck of the kvco bench took 3.8 to 4.6 s alone, where it took 2.49 s alone on 2026-12-26, so the earlier runs below, taken on the same kind of machine, counted about half the CPU time for nearly the same work. The run of revision f473ea8 took 25 minutes 19 s and 8,755 s (8,627 s user and 128 s sys) on eight cores, with two other runs beside it for part of the time, and the run of revision 9b95b77 28 minutes 59 s and 9,629 s.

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

While en is low the PTAT reference keeps running from vcc, so the bias line never rests at vcc, and the bank's bias dividers draw from vdig, and the varactor's gate bias divider from vcc and vdig. The specification has no row for the current of a disabled macro, and this revision has no bench for it.

## Placing the cells

The level above places each drawn cell from its LEF 5.8 abstract, which the cell's script writes beside its GDS through layout/lef.py; for the core, `make layout` writes build/layout/elvnr_core.lef. The abstract is a CLASS BLOCK macro of the cell's bounding box, 159.4 by 262.5 um for the core. Its geometry is in the cell's own coordinates, as in the GDS (FOREIGN at 0 0), and ORIGIN 74 106 puts the lower-left corner at 0,0, so the core's GDS origin lies on its centre line, 74 um from the left edge and 106 um from the bottom edge. Each port is a PIN on the metal of its label: vcc, vdig (USE POWER) and gnd (USE GROUND) on Metal2 at the bottom edge, band0 to band3, tail0 to tail2 and en on Metal3 at the left edge, bp, bn and ct on TopMetal2 and vtune on Metal1 at the top edge, and vbias on Metal4 inside the cell with no metal above it. All other metal, Metal1 to TopMetal2, is an obstruction of its own shape, so the tracks between the shapes stay open to a router, and the level above keeps its routes off the tank with blockages of its own. The coil belongs to neither cell: it joins bp, bn and ct at the core's top edge, and the sign-off simulates it as the lumped model circuits/elvnr_coil.sp (inductance, series resistance with its temperature coefficient, winding and substrate capacitance). The buffer and the detector take bp, bn and vbias from the core. The lef check of signoff/elvnr_core.toml holds the abstract to the GDS: its size, each pin on its own net's metal, and no metal outside a PIN or an OBS. The output cell's script writes build/layout/elvnr_output.lef in the same way, 117.0 by 84.8 um with ORIGIN 58.5 84.8, and signoff/elvnr_output.toml checks it.

The two cells share the vertical centre line. The output cell's bp and bn pins lie on TopMetal2 along its top edge (x = -25 to -5 um and 5 to 25 um in its own coordinates, the output follower on bp), so the level above places it mirrored about its x axis (MX) above the core, with its pin edge facing the core's top edge and the coil between them: the coil's ends land on the core's bp and bn pins (x = -10.6 to -6.6 um and 6.6 to 10.6 um), its centre tap on ct, and two short TopMetal2 feeds continue from the coil's ends to the output cell's pins, which lie over the same x range. vcc, gnd and en of the output cell are Metal3 pins at the left end of its bottom rails, out leaves on TopMetal2 near its bottom edge, det and det_ref on Metal3 at its side edges, and vbias, a dc line from the core's reference, is routed from the core's Metal4 pin to the output cell's Metal3 pin. The feeds between the cells and the coil's own layout are not drawn here and are not in the simulation, which joins the cells' pins directly through the lumped coil; their capacitance adds to the tank's and must be kept to a few fF a side.

## Files

| Path | Contents |
|---|---|
| circuits/ | one block a file: elvnr_stage, elvnr_bank, elvnr_tail, elvnr_core, elvnr_coil, elvnr_buffer, elvnr_detector, the output cell elvnr_output and the macro elvnr |
| benches/ | ngspice decks (function, supply, block benches) and the command benches of the sign-off |
| elvnr/ | measurements, the production trim, the detector table and the core model |
| layout/ | the klayout.db scripts that draw elvnr_core and elvnr_output, and lef.py, which writes the LEF abstract of a drawn cell |
| rtl/ | the band-search logic that drives band[3:0] from outside the macro (doc/logic.md) |
| flow/ | the settings and constraints of the stock OpenROAD flow for the band-search logic (doc/flow.md) |
| signoff/ | the sign-off configurations of the macro, of the drawn core and of the output cell, the locked limits and the list of open items |
| tools/ | corner files for hand runs, the generators of the detector and output tables, the extraction of the drawn core and of the output cell, the band sweep, the model records and band table, the step-halving run and the plots |
| doc/ | the datasheet (doc/datasheet.md), block notes, the design review and one note for each design failure |

## Running

A fresh machine needs ngspice, Icarus Verilog 13 (iverilog and vvp, for the band-search logic), Yosys, OpenROAD and OpenROAD-flow-scripts in FLOW_HOME (default /opt/orfs/flow, for the flow of the logic), make, Python 3 with venv, the IHP SG13G2 PDK under PDK_ROOT, and the `signoff` command. `signoff` is the project's sign-off and a tool this project needs: only a last line of SIGNOFF PASS is signed off. Every make target creates the Python environment in build/venv from requirements.txt when it is missing.

    make function

simulates the whole macro at typical (band 8, tail 4, vtune 0.75 V, from the en edge) and prints its frequency, output swing and common-mode content, and

    make test

runs the unit tests and the same macro run. The macro is simulated with the drawn core, so both first run `make extract`, which draws the core and the output cell into build/layout/ with their LEF abstracts (`make layout`) and builds their extracted netlists in build/extracted_own/. These steps need PYTHON_EXE to name a Python that has the klayout module. CI (.ci/run) sets up the environment, runs `make extract` and `make test`, then `signoff run signoff/elvnr_core.toml` for the drawn core, `signoff run signoff/elvnr_output.toml` for the drawn output cell and `signoff run signoff/elvnr.toml` at every corner, and prints signoff/pending.

The frequency and settled runs are kept in build/runs under the digest of their whole input (deck, included cells and header, .spiceinit and the ngspice binary), so a run that several benches make alike, such as the trim of a corner, is simulated once and copied into each bench's folder (doc/run-time.md). `make clean` empties it with the rest of build/.

`make records` runs the core model at every corner from block simulations of the extracted core, its frequency and KVCO over vtune and its negative conductance over the tail code, into doc/results/model_kvco.txt and model_conductance.txt with their plots, and `make bands` writes the band table of the band-search logic, benches/logic_bands.txt (doc/model.md). The records run of 2026-12-26 with both cells extracted took 4 minutes 55 s with two ngspice runs at once (491 s user and 17 s sys).

`make study` runs the model's design study of the tank at every corner into doc/results/design_study.txt (doc/model.md, design study of the tank), and `make crossings` runs the function bench at the crossings of process, passives and supplies that the corners leave out into doc/results/crossings.txt, the output bench, trimmed at test conditions, at the three crossings where a fast part's output falls furthest into doc/results/crossings_output.txt, and the tuning bench's frequency run, trimmed and converged, where a fast part's band bottom rises furthest into doc/results/crossings_tuning.txt (doc/crossings.md).

`make sweep` runs every band at 12 vtune points at every corner, tail code 4, with both cells extracted, into doc/results/sweep.txt, and `make plots` draws the curves of every corner from that file into doc/tuning.png and the datasheet curves from the output table and the recorded noise runs. Its frequency runs use the trapezoidal rule at 0.5 ps like the benches (doc/frequency-step.md). The run of 2026-12-26 (revision 0346be4, five workers, no failed run) took 18 minutes 11 s of wall time and 4,971 s of CPU time, and its least overlap of adjacent bands is 738% of a band step (slow_hot, bands 1 and 2).
