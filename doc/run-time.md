# Run time of the sign-off

The whole of `.ci/run` must fit a 2-core machine within its 120 minutes, so its CPU time (user plus sys, /usr/bin/time) is held at 12,000 s with all five corners, every mismatch sample, every band and vtune point, and every fault. Revision 7e682fd took 21,627 s of user time with four corners. The time goes into ngspice transients of the macro on the extracted core, and into how many nanoseconds each one simulates. Five changes cut it, and no case was dropped.

## Extracted netlist

`make extract` now writes the drawn core in fewer elements. The figures were checked against the netlist of 7e682fd with the trim's band-0 frequency run (typical, tail code 4, vtune 0.75 V, trapezoidal at 0.5 ps, run by hand, one at a time).

| Netlist | MOS devices | Capacitors | Analysis time (s) | Frequency (GHz) |
|---|---|---|---|---|
| Magic, as extracted | 135 | 1,221 | 14.15 | 25.018365 |
| fingers merged, small couplings moved | 63 | 826 | 8.37 | 25.018357 |

- Parallel fingers of one device become one instance with m= on the kit's subcircuit. Each copy takes the mean drain and source area and perimeter of its net, so the junctions, which are linear in both, keep their totals. A four-finger bank switch built both ways gave the same admittance at 24 GHz, on and off at three drain levels, and the same drain current to six digits (ngspice, typical). Merging with nf= in place of m= was tried first and failed (doc/failures/extracted-finger-merge.md).
- Couplings under 0.3 fF between two nets off the rf path are moved to ground at both ends, one capacitor a net, so every net keeps its total capacitance. The rf path is the tank nets with their pieces and every net that reaches them through a MIM capacitor, the varactor or a wire resistor (the bank units and their switch nodes, the varactor gates and well). Every coupling of those nets stays as Magic found it.
- m= is written only on the kit's MOS devices in the generated netlist. The own subcircuits keep repeated instances. The copies of one merged device share a mismatch draw. The kit scales the spread of vth and mobility as one over the square root of m times w times l, so the merged device spreads as the mean of its fingers would. Only the small width and length offsets are no longer averaged over the fingers.
- `signoff run signoff/elvnr_core.toml` passes with the merged netlist at all five corners (DRC, LVS, pex, core_tail_match and the layout fault), run of 2026-12-26.

## Runs that start where they end

- Amplitude runs (the output peak and the noise bench's base amplitude) and every frequency run now start from the macro's own operating point with a differential charge of 144 fC across the tank (18 mA for 8 ps). The old start held the bases 0.2 V apart during the operating point, which left the follower coupling capacitors 0.2 V off their charge, about 16 ns to recover with the 2.75 kohm bias, and the varactor gates off their bias, about 56 ns to recover through the gate resistors. With the kick the output peak is settled within 3 ns, so these runs last 5 ns. The leaner buffer that came later settles more slowly at slow_cold, so these runs now last 8 ns (doc/failures/buffer-lean.md).
- The frequency read from the old start was biased by the varactor gates and drifted for the whole run; from the kick it holds within 4 MHz over 20 ns. The runs that show it are in doc/failures/frequency-start-varactor-bias.md. Frequency runs now settle for 0.75 ns and measure over 0.5 ns, in place of 1.5 and 1 ns, at trapezoidal 0.5 ps (doc/frequency-step.md).
- With en high from the start, the operating point is harder to find: in the first CI run with the kick two decks at slow_hot failed it. A kick-started run now tries guides in turn where the operating point alone failed, the plain solve, a .nodeset of the bases at vcc, then that with gmin at 1e-10, which reach the same bias point within 2 kHz of a frequency run (doc/failures/kick-start-operating-point.md).
- Amplitude and detector runs integrate by the trapezoidal rule at 2 ps in place of gear at 1 ps. Gear damps an oscillator numerically and read the settled output 2% low. Output peak at 4 ns (typical, band 6, tail 5, kick start, hand runs):

| Method | Step (ps) | Output peak (mV) |
|---|---|---|
| gear | 1 | 304.19 |
| gear | 0.5 | 309.66 |
| trapezoidal | 2 | 310.27 |
| trapezoidal | 1 | 310.10 |
| trapezoidal | 0.5 | 310.48 |
| gear | 0.25 | 310.71 (at 3 ns) |

- The detector run keeps the start with the bases held apart and its 16 ns, because the hold node charges the 10 pF tester input with a time constant near 2 to 3 ns from either start. From the kick the reading was still 0.4% low at 18 ns; from the held start it reads 177.29, 177.69 and 177.75 mV over the windows at 12, 14 and 15 ns (typical, band 6, tail 4, trapezoidal at 2 ps).
- The output table was made again with its generator (tools/output_table.py), because the output run now reads 2% higher. Its peaks rose by 1.9 to 2.9%.

## The kvco bench

The kvco bench runs 112 frequency runs a corner. It now integrates by the trapezoidal rule at 1 ps in place of gear at 1 ps, starts from the kick, settles for 0.5 ns and measures over 0.5 ns. Hand runs of the whole bench at typical (extracted core, 2026-12-26, other runs beside them, so the CPU times compare only roughly):

| Start | Method, step | Settle, measure (ns) | low_ratio | high_ratio | CPU (s) |
|---|---|---|---|---|---|
| bases held apart | gear, 1 ps | 1.0, 0.5 | 0.934 | 1.222 | 573 |
| bases held apart | trapezoidal, 0.5 ps | 1.0, 0.5 | 0.937 | 1.222 | 913 |
| bases held apart | trapezoidal, 1 ps | 1.0, 0.5 | 0.938 | 1.222 | 535 |
| bases held apart | trapezoidal, 2 ps | 1.0, 0.5 | 0.923 | 1.225 | 513 |
| bases held apart | trapezoidal, 1 ps | 0.75, 0.5 | 0.936 | 1.228 | 468 |
| kick | trapezoidal, 1 ps | 0.75, 0.5 | 0.835 | 1.310 | 399 |
| kick | trapezoidal, 1 ps | 0.5, 0.5 | 0.835 | 1.310 | 333 |

Trapezoidal at 1 ps reads every frequency of the table about 0.15% below trapezoidal at 0.5 ps (at most 0.17%), and the ratios within 0.001. At 2 ps the scale is 0.63% and no longer uniform enough, and the run is no shorter, because the truncation-error control sets the step. Gear at 2 ps read 0.696 and 1.475 (doc/failures/kvco-gear-step.md). The kick moves the ratios by 0.10 and 0.09, which is the bias of the old start, not an error of the new one (doc/failures/frequency-start-varactor-bias.md). Both rows stay met with room: at least 0.5 and at most 1.5.

## Runs made once

A run that several benches make alike is simulated once. The trim of a corner runs at 27 C and 1.5 V with the corner's process, and the tuning, conductance, start-up, output, model and noise benches each trim, so each corner made the same three trim runs six times. ngspice is deterministic on one thread, so the frequency and settled runs are kept in build/runs under the SHA-256 digest of their whole input: the deck, every file it includes read without comment lines (the cells, the corner's header, the macro and core levels), the .spiceinit that loads the compiled models, and the ngspice binary's path, size and time. The kit's model files are taken as they are named under PDK_ROOT. A bench that finds a kept run copies its log and results into its own folder and checks the log as if it had run; a lock file holds a second bench until the first has finished the same run. A run that fails is not kept. Unit tests in tests/test_spice.py run a stand-in ngspice: the same input runs once for two folders, a changed include or .spiceinit runs again, a failed run is never kept, and a kept run without wrdata or with a relative include fails.

A fault that patches a circuit changes its cells and so its digests, and runs afresh. signoff runs each fault in a copy of the project under /var/tmp, whose build/runs holds none of the sign-off's runs: in the closing run the model fault's reruns of the model bench took 691 s of wall time over the five corners, one at a time, and simulated every run again.

## Stress runs

The stress runs keep their en edge and their 30 ns, and integrate by the trapezoidal rule at 1 ps with the default truncation tolerance, in place of gear with trtol 1 and a 0.5 ps step limit. At fast_cold, where the bases rise 0.65 V above the collectors and gear once stopped (doc/failures/stress-run-timestep.md), both read vce_peak 1.341 V and mos_peak 1.2913 V, in 509 and 834 s of CPU (the two runs side by side on the merged netlist, 2026-12-26). At fast_hot the gear run stopped with a timestep too small in the follower transistor of band 0, vtune 1.3 V, where the trapezoidal run completes.

A shorter run was tried and not kept. The 30 ns records of the slow_cold stress run at 1.57 V and vdig 1.26 V (`signoff sim`, 2026-12-26), cut at earlier times, read:

| Stop (ns) | vce_peak (V) | mos_peak (V) |
|---|---|---|
| 12 | 1.2745 | 1.2918 |
| 15 | 1.2837 | 1.2918 |
| 20 | 1.2896 | 1.2918 |
| 25 | 1.2915 | 1.2918 |
| 30 | 1.2925 | 1.2918 |

The worst npn13G2 is the dummy follower at band 0, vtune 1.3 V, whose emitter follows the base amplitude, and at tail code 7 the amplitude still rises by about 0.05% a nanosecond at 25 ns. A run started from the kick overshoots to 1.35 V and falls as slowly from above, so it would neither shorten the run nor read the en edge.

The seeded noise that starts the stress runs now ends 5 ns after the start. ngspice's trrandom source puts a breakpoint at each of its 5 ps samples for the whole run, and after each one the step is cut and the order drops to one. A 4 ns run of the fast_hot case at band 0, vtune 1.3 V took 6,621 timepoints with that source and 4,263 with a single pulse in its place. After 5 ns the oscillation stands far above the noise. The stopped noise is drawn from Python's seeded generator (elvnr/spice.py, stopping_noise) with the same density, 4kTG of a 7 mS tank. The start-up bench keeps trrandom, whose runs read the start-up time itself. Stress runs at 1.57 V and vdig 1.26 V (runs of the bench, 2026-12-26, four cases each, the slow_cold run with the noise kept by `signoff sim` and the others by hand; CPU of the two workers, with other runs beside them):

| Corner | Noise | Step (ps) | vce_peak (V) | mos_peak (V) | CPU (s) |
|---|---|---|---|---|---|
| slow_cold | whole run | 1 | 1.2925 | 1.2918 | 529 |
| slow_cold | ends at 5 ns | 1 | 1.2924 | 1.2918 | 394 |
| fast_cold | whole run | 1 | 1.3410 | 1.2913 | 509 |
| fast_cold | ends at 5 ns | 1 | 1.3408 | 1.2913 | 413 |
| fast_hot | whole run | 1 | 1.2654 | 1.3248 | 490 |
| fast_hot | ends at 5 ns | 1 | 1.2655 | 1.3266 | 383 |
| fast_hot, band 0, vtune 1.3 V alone | whole run | 0.5 | 1.2656 | 1.3267 | 180 |
| fast_hot, band 0, vtune 1.3 V alone | ends at 5 ns | 0.5 | 1.2655 | 1.3275 | 168 |

The runs at 0.5 ps read the drain-source peak of the buffer's sink nmos xmp at fast_hot 1.9 to 2.7 mV above the run at 1 ps with the noise kept, and within 0.9 mV of the run at 1 ps with the noise ended, so the breakpoints had read it low by their first-order steps. That corner's mos_peak misses the limit either way, and it is listed in signoff/pending. Raising the truncation tolerance from 7 to 20 was also tried and saved 2% (478 s against 490 s at fast_hot, 1.2653 and 1.3251 V), so it was not kept.

The en cycle case runs 34 ns at tail code 5, with en falling at 14 ns and rising at 16 ns, the code changed to 2 while en is low, and en falling at 28 ns and rising at 30 ns, each edge on a settled oscillation. It took 149 s of wall time at fast_hot beside 154, 205, 129 and 135 s for the four cases of 30 ns (`signoff sim` of the stress bench, two workers, four runs on the machine, 2026-12-27), so it adds about a third to the stress bench.

## Figures before and after at typical

Before is the revision of 7e682fd, each bench run once at typical with `signoff sim`, all eleven side by side on 8 cores, with their CPU time. After is the closing CI run of revision a408a93, where the wall time of each bench's typical run folder (first file to last) is given; in that run about six runs shared the 8 cores at any time, the trim of each corner was made once and taken from build/runs by the other benches, and the stress bench ran 1.57 V and vdig 1.26 V. The CPU and wall columns compare only roughly; the whole-CI figures below are the fair comparison.

| Bench | Figure | Before | After | CPU before (s) | Wall after (s) |
|---|---|---|---|---|---|
| function | fosc_ghz, out_peak_mv | 23.932, 261.15 | 23.932, 261.15 | 123 | 73 |
| supply | idd_ma | 23.813 | 23.814 | 128 | 112 |
| tuning | low_ghz, high_ghz, overlap_pct | 23.755, 24.623, 565 | 23.740, 24.630, 585 | 673 | 258 |
| kvco | low_ratio, high_ratio | 0.938, 1.222 | 0.835, 1.310 | 1,411 | 312 |
| conductance | gneg_ratio (stage, tank mS) | 1.958 (-16.262, 8.304) | 1.956 (-16.252, 8.310) | 148 | 7 |
| startup | t90_ns | 4.469 | 4.441 | 218 | 85 |
| stress | vce_peak_v, mos_peak_v | 1.2960, 1.2911 | 1.2958, 1.2909 | 1,137 | 313 |
| output | out_peak_mv, trim_landing_steps | 304.28, 0.363 | 310.04, 0.166 | 190 | 17 |
| output, 30 samples | out_peak_mv | 278.5 to 324.1 (CI run of d8bd220) | 279.66 to 327.98 | not timed | 1,993 for all 30 |
| model | freq_error_pct | 0.591 | 0.503 | 189 | 21 |
| noise | pn_1mhz_dbc | -102.57 | -102.76 | 193 | 15 |
| reference | start_ratio | 1.000 | 1.000 | 11 | 9 |

What moved, and why:

- tuning and kvco: the kick start removed the bias of the varactor gates (doc/failures/frequency-start-varactor-bias.md). The band's bottom fell by 15 MHz and its top rose by 7 MHz at typical, and the kvco ratios moved by 0.10 and 0.09.
- conductance and model: each is read at the oscillation frequency of a frequency run, which fell by 20 MHz with the kick start (24.191 to 24.171 GHz at typical).
- output and noise: gear's numerical damping is gone, which the step table above shows (+1.9% and +0.19 dB). trim_landing at typical is 0.166 with the output table made again.
- startup: the merged netlist, whose seeded noise start follows a slightly different path (0.6%).
- stress: the stopped noise (-0.2 mV).
- The trim of the ss part now lands on tail code 5 in place of 6 at both slow corners (the output table made again), which moved trim_landing to 1.81 and 1.35 and output_corners to 265.1 and 276.9 mV there.


## The whole of CI

Each run below is the whole of `.ci/run` on a clean clone with an empty HOME under /usr/bin/time, on this machine's 8 cores, but the second row, which is `signoff run signoff/elvnr.toml` alone in the working tree:

| Revision | Corners | Wall | User (s) | Sys (s) | User plus sys (s) | Result |
|---|---|---|---|---|---|---|
| 7e682fd | 4 | | 21,627 | | | |
| working tree after be13d0c, sign-off of the macro alone | 5 | 39 min | 14,447 | 168 | 14,615 | SIGNOFF OPEN |
| e8ea941 | 5 | 27 min 41 s | 9,486 | 153 | 9,639 | SIGNOFF FAIL: two runs at slow_hot missed their operating point, so part of the tuning and kvco benches did not run |
| a408a93 | 5 | 29 min 48 s | 10,227 | 162 | 10,389 | exit 0: SIGNOFF PASS for the core, SIGNOFF OPEN for the macro |
| 6e54c02 | 5 | 19 min 49 s | 6,799 | 129 | 6,928 | exit 0: SIGNOFF PASS for the core, SIGNOFF OPEN for the macro, the same figures as a408a93 |
| 93c82f2 | 5 | 22 min 10 s | 7,168 | 113 | 7,280 | exit 0: SIGNOFF PASS for the core, SIGNOFF OPEN for the macro; a new tank, with 8 ns output runs |
| bc07048 | 5 | 23 min 23 s | 6,660 | 120 | 6,780 | exit 0: the same figures as 93c82f2; the band sweep ran beside it |
| e430a22 | 5 | 36 min 39 s | 10,040 | 140 | 10,180 | exit 0: SIGNOFF PASS for the core and the output cell, SIGNOFF OPEN for the macro, both cells extracted; three helpers' runs beside it, load average near 14 |
| 9b95b77 | 5 | 28 min 59 s | 9,489 | 139 | 9,629 | exit 0: as e430a22 with the pushing and pulling benches, the same figures; other runs beside it |
| 535214e | 5 | 28 min 55 s | 9,037 | 133 | 9,170 | exit 0: the same figures as 9b95b77, with documents added; one helper's runs beside it |
| f473ea8 | 5 | 25 min 19 s | 8,627 | 128 | 8,755 | exit 0: the same figures; the output cell's extraction shares the core's steps, with identical netlists; two signoff sim runs beside it for part of the time |
| 36c3f44 | 5 | 48 min 48 s | 17,802 | 237 | 18,039 | exit 0: SIGNOFF PASS for the core and the output cell, SIGNOFF OPEN for the macro; the en cycle in the stress bench, the shielded enable lines and the replica on en; nothing else running, 2026-12-27 |
| 70a4cc7 | 5 | 2 h 15 min 48 s | 15,626 | 204 | 15,830 | exit 0: as 36c3f44 with the standby gate's cap; held to two cores with taskset, so the sign-off ran two jobs at a time, 2026-12-27 |
| 8d9a259 | 5 | 41 min 54 s | 11,976 | 109 | 12,085 | exit 1: SIGNOFF PASS for the core and the output cell, SIGNOFF FAIL for the macro, because the reference bench's operating point at fast_hot stopped (doc/failures/operating-point-self-heating-nan.md); the varactor divider from vcc and vdig; held to six cores with taskset while `make crossings` ran on the other two, 2026-12-27 |
| 1d4a476 | 5 | 1 h 44 min 33 s | 12,050 | 97 | 12,147 | exit 0: SIGNOFF PASS for the core and the output cell, SIGNOFF OPEN for the macro; as 8d9a259 with the reference bench's guided operating point, the same figure for every other row; held to two cores with taskset and nothing else on them, 2026-12-27 |
| adc45d3 | 5 | 37 min 59 s | 14,136 | 130 | 14,266 | exit 0: as 1d4a476, with every value of the sign-off's table the same; the crossings tool's refactor and the documents of the 1d4a476 run; all eight cores, nothing else running, 2026-12-27 |
| 21d5fb7 | 5 | 3 h 40 min 15 s | 25,494 | 277 | 25,770 | exit 0: SIGNOFF PASS for the core and the output cell, SIGNOFF OPEN for the macro, the same open items as 1d4a476; Ce 0.4 um out from the emitter strap (M5.f), frequencies 7 to 8 MHz up; held to two cores with taskset, `make crossings` on two other cores for its first 20 minutes; the spec group took 11,350 s and the faults 889 s of wall time, against 6,941 and 644 s for 1d4a476, 2026-12-27 |

The runs of 2026-12-27 are over the 12,000 s, that of 1d4a476 by 147 s and that of 21d5fb7 by 13,770 s, and signoff/pending lists the CI time. The 21d5fb7 run simulated the same benches, corners, samples and faults on netlists of the same size as 1d4a476, and took 1.6 times its wall time in the spec group; the speed of the machine during that run was not measured apart from it. On that day one frequency deck of the kvco bench took 3.8, 4.4 and 4.6 s of CPU alone on this machine, against 2.49 s alone on 2026-12-26, and the function deck at typical took 86 s for revision 06afaad and 95 s for 36c3f44 side by side (the same 31,205 timepoints and 97,000 iterations in both, 94 and 86 s in a second pair), so the machine, not the netlist, accounts for most of the rise. The en cycle of the stress bench adds about 150 s a corner. In the two-core run the spec group took 6,941 s and the faults 644 s of wall time.

The last three rows add the output cell: its own sign-off (about 150 s of spec and fault runs), its extraction in `make extract`, and a macro that simulates the extracted output cell in every run, whose netlist holds the cell's wiring capacitance and wire resistance. Their CPU times were taken with other simulations on the machine, which the a408a93 and 6e54c02 rows show can add a third. The a408a93 row is the closing run of this work. The 6e54c02 row is the same code with the documents added. It took a third less CPU for the same runs, on the same machine just after it had started and with nothing else running; what else ran beside the a408a93 run was not recorded. The a408a93 run: 10,389 s of CPU, 13% under the 12,000 s that a 2-core machine allows, or about 87 minutes of its 120 if it runs two jobs at once all the way. CPU time counts differently on another machine: on this one, eight runs side by side take about 28% more CPU each than one run alone (a kvco deck, 2.49 s alone and 2.9 to 3.9 s with seven others, hand runs of 2026-12-26), so a 2-core machine of the same speed should take less. The spec group took 1,250 s and the faults 399 s of wall time in that run. build/runs held 1,781 kept runs (120 MB) at its end.

Wall time of each bench in the closing run, summed over its run folders (every corner, and the 30 samples of the output bench), with about six runs on the 8 cores at any time: output 2,093 s, stress 1,830, kvco 1,679, tuning 1,480, startup 438, flow 416, function 396, reference 349, model 129, supply 112, conductance 90, noise 73, logic 30. The trims of each corner were made in the tuning bench's folder, which ran first, and the conductance, start-up, output, model and noise benches took them from build/runs.

