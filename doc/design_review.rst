Design review
=============

The plan of the macro was reviewed before design work, by working concrete cases through it at the worst corner. A second set of cases was worked later from the plan and the specification alone. Each fault that held is listed below with its fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Each half is a complete single-ended Colpitts, so with a decoupled centre tap the common mode (30 to 50 GHz, higher excess gain) starts first from the en edge and wins.
     - blocks function
     - The centre tap is fed from vcc through an rppd of about 300 ohm with no decoupling, so the common mode has no inductive return.
     - conductance bench (common-mode .ac, row common_mode_margin), function bench (common_mode_pct)
   * - A model that uses the bias-point gm puts the frequency 5 to 12% above the transient, and a tank sized from it misses the band.
     - blocks model agreement
     - The model solves for the steady-state fundamental Gm with Cpi = Cje + tf Gm. The tank budget counts the core near C1 Ce/(C1 + Ce).
     - model unit tests (known steady state, bias-point reading high); model bench
   * - The trim reads det minus det_ref as the output peak, so at slow_hot it picks code 7 and the output reaches 410 mV.
     - blocks output rows
     - The reading is converted to the output peak through the detector transfer before it is scaled by the tail current ratio.
     - trim unit tests (inversion at two temperatures, both directions); output bench
   * - vdig of 1.32 V puts 1.32 V across the gate of an on bank switch.
     - blocks mos_peak
     - vdig is 1.14 to 1.26 V. An on switch has its source and drain pulled to ground, an off switch to about 0.6 V.
     - stress bench at every corner at 1.57 V, tail 7, bands 0 and 15, both vtune ends; in the CI run of 2026-12-25 the on switches reach 1.325 V at fast_cold, which is open
   * - npn13G2 devices that en or a tail bit turns off carry no current, and the cold runs stall in the self-heating node.
     - blocks cold corners
     - Every switched npn13G2 keeps a trickle of about 1 uA through an rhigh across its emitter switch. Every bench fails on a log that shows a failed operating point.
     - function and start-up at slow_cold and fast_cold; log tests with a failed operating point
   * - A tuning sweep of 195 start-up transients a corner overruns the run limit and CI.
     - CI time
     - Frequency runs start from the macro's bias point with a differential charge kick and last 1.25 ns (1 ns in the kvco bench); runs that several benches make alike, such as the trim of one corner, are simulated once and kept by the digest of their input. The tuning bench runs 35 runs, a separate kvco bench 112, and the 12-point sweep is a make target. The whole of CI is held within 12,000 s of CPU so that it lands on 2 cores (doc/run-time.md).
     - wall time of each bench in the CI log
   * - A part is trimmed at 27 C and 1.5 V and used at 105 C or at 1.43 V and -40 C with the same codes, but a bench that trims at the corner itself picks new codes and hides the drift.
     - hides misses of tuning and output rows
     - Every bench that needs codes runs the production trim at 27 C, 1.5 V and vdig 1.2 V with the corner's process, then holds both codes while it measures at the corner.
     - tuning, kvco, conductance, startup, output and noise benches at every corner
   * - The core's own .ac includes the bank and varactor loss, so the ratio of core to tank conductance reads high.
     - passes a conductance ratio that misses
     - The schematic bench drives the stage with its tail alone and counts the bank, varactor, buffer and detector loss in the tank. The extracted core is one unit, so there the bench must repeat the .ac with the tail off and move that conductance to the tank.
     - conductance bench (schematic); the run with the tail off on the extracted core is not built yet and is listed as open
   * - A start-up record as long as the limit cannot show a start-up slower than the limit, because the last value is taken as final.
     - passes a slow start-up
     - The start-up run lasts 20 ns, and t90 refuses a record whose last two 2 ns windows differ by more than 1%.
     - startup bench, t90 unit tests with a growing record
   * - An extracted core that drops wire resistance or half of the wiring capacitance reads a higher conductance ratio and a higher frequency than the silicon.
     - hides misses of binding rows
     - The extracted netlist must carry the whole wiring capacitance and the series resistance of the base, emitter, coil pin and bank wiring, vias included.
     - tools/extract_core.py keeps every capacitance that Magic extracts and adds the series resistance of the drawn base, emitter, coil-pin and bank wiring (doc/layout.md); the macro's rows do not yet run on that netlist, which is open
   * - The stress runs start from the en edge alone, so a run that never oscillates shows low device voltages and passes.
     - passes the stress rows without swing
     - Stress and supply runs carry the seeded tank noise, run to a settled amplitude, and fail unless the last two windows agree within 1%.
     - stress and supply benches

Review of the first cut
-----------------------

The first cut was reviewed from its netlists, benches and the waveforms of its sign-off run. The findings below were repaired on the schematic, and each names the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The resistor-and-diode reference gives 2.94 mA a side at slow_hot with tail code 7, so gm falls below w(C1 + Ce) just as the coil loses Q, and the conductance ratio is 1.61.
     - blocks conductance_ratio and function_corners
     - The tail takes its bias from a PTAT reference (VT ln 8 across an rppd, mirrored onto the bias line through its own diode), so code 7 gives 2.82, 3.61 and 4.50 mA a side at -40, 27 and 105 C at typical. The reference has a start-up circuit.
     - conductance and function at every corner with codes held from 27 C; reference bench (row reference_start) with a vcc ramp at every corner
   * - The output chain compresses to a gain near 0.53 at 0.4 V a side, so no tail code reaches 315 mV and the trim runs out of codes.
     - blocks output_corners, output_mismatch and the trim
     - One follower (npn13G2 Nx=12) takes the output from bp through a 25 ohm stopper, with a matching dummy on bn into an on-chip 50 ohm. Class-AB NMOS sinks are driven from the opposite follower. The buffer takes about 13 mA at typical and shows about -1.05 mS a side at the bases, which the conductance bench counts in the tank. Trimmed at test conditions, 315 mV is reached at tail code 6 (ss), 5 (tt) and 4 (ff).
     - output bench and trim_landing at every corner, output_mismatch with 30 samples
   * - The trim scales the output peak by the tail current ratio, while the output chain compresses, so a code-4 reading over-predicts code 7 by 15%.
     - trim lands off by more than a step
     - The trim converts the detector reading to the output peak, then reads each code's peak from a generated table of output peak against tail code for the ss, tt and ff processes at test conditions (tools/output_table.py), blending the two curves that bracket the measured code-4 peak. It raises for a reading outside its tables.
     - trim unit tests on a compressive table in both directions; trim_landing at every corner
   * - The stress bench holds vdig at the corner's own level, so the on bank switch is seen at 1.281 V at typical, where vdig at 1.26 V gives 1.34 V.
     - hides a miss of mos_peak
     - The source and drain of an on bank switch sit at 0.1 vdig from a third divider resistor, each unit has 100 fF of gate decoupling, and the tail bit NAND outputs carry 10 fF against the kick of the en edge.
     - stress bench at every corner at vcc 1.57 V and vdig 1.26 V
   * - Gear integration at 1 ps reads 0.74% low at 24 GHz, more than a band step.
     - moves every frequency figure
     - Frequency runs integrate by the trapezoidal rule at 0.5 ps, which reads about 0.07% low in a step-halving run at typical (doc/frequency-step.md). The kvco bench integrates by the trapezoidal rule at 1 ps, because a uniform scale cancels in its ratios (doc/run-time.md).
     - step-halving run of tools/frequency_step.py; tuning, model and the band sweep rerun with the new step
   * - The model bench sets the model's tank to the loaded core less the model's own core, so a constant error of the model's core cancels at every band.
     - model_agreement cannot fail on a core error
     - The tank is the loaded core less the simulated stage with its tail, so the model's core stands alone against the transistors.
     - model bench; planted fault model_bias_point_frequency (frequency at the bias-point gm), which reads 4.4% high at typical
   * - The reference needs vdig for its emitter switch, so with vcc up first the bias line and its 0.9 pF rise to vcc, and an en that rises with vdig starts the core with a 1.9 times overshoot.
     - stress and start-up in an untested sequence
     - The PTAT reference runs from vcc alone. While en is low, and so while vdig is down, a standby replica switch with its gate at 0.8 vcc from a divider holds the bias line at 0.89 V.
     - reference bench, vcc-first sequence at fast_cold (rows sequence_vce_peak, sequence_mos_peak, sequence_settled)

Faults found with the drawn core
--------------------------------

These were found when the macro's rows moved onto the extracted core. Each names the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Magic finds about 88 fF on each base and 60 fF on each emitter against the 9 and 4 fF that the schematic estimated, so the macro oscillates 6 to 7% low, and with a smaller coil alone the bank no longer spans the spread of the cap corner (band 0 of ss 24.28 GHz, band 15 of ff 24.33 GHz at test conditions).
     - blocks tuning on the extracted core
     - C1 and Ce a fifth smaller, 3 um bank units with 10 um switches, 30% more tail current, a 72.9 pH coil and a trim target of 24.2 GHz (doc/failures/layout-tank-capacitance.md).
     - tuning bench at every corner on the extracted core
   * - The 4 um TopMetal2 spine, about 0.39 ohm from the coil pin to the stage, sits in series with about 0.55 pF, so the idle core loses 3.05 mS at slow_hot against 1.56 mS on the schematic.
     - costs the conductance ratio
     - Wider spine, the emitter stack over the collector band, a raised base stack and 3 by 2 unit stacks; the extraction traces every joined layer along the tank wiring (doc/failures/layout-tank-wiring-resistance.md).
     - make extract figures; conductance bench (idle_core_g_ms)
   * - The output follower's emitter sits one VBE below vcc, so at 1.57 V and tail code 7 the output sink drain reaches 1.357 V at typical and 1.402 V at fast_cold.
     - blocks mos_peak
     - The followers are ac-coupled from the bases through 1 pF and biased from a clamped level that does not follow vcc (doc/failures/buffer-sink-drain-stress.md).
     - stress bench at every corner
   * - In the drawn core en runs 24 um beside each tail bit input on Metal3 (3.6 fF), and its edge kicks a bit input driven through 1 kohm to 1.3275 V.
     - blocks mos_peak on the extracted core
     - en reaches the three bit rows on a track of its own, 1.7 um clear of the bit inputs, which leaves about 1.1 fF.
     - stress bench on the extracted core
   * - With the start-up pmos disabled, the PTAT reference still leaves its zero-current state, on the 1 us vcc ramp with the extracted core and, on the schematic, on a 100 us ramp with en low (it turns on near 0.75 V at typical and 1.22 V at slow_cold) and on a dc sweep of vcc (near 0.7 V at slow_cold). The nx 1 to nx 8 cell has a loop gain of about 8 at low current, so the mirror's subthreshold leakage starts it, and none of these runs tells the start-up circuit from its absence. In the sign-off run of revision d8bd220 the patched extracted core also reached its settled current on the 1 us ramp at slow_cold, where the first cut with its smaller reference had stayed off (doc/failures/tail-startup-sensor.md).
     - the planted fault tail_startup_off is not caught by any start-up run made
     - The reference bench adds the dc sweep of vcc, the slow limit of the ramp, to its start_ratio. The 100 us ramp needs a 10 ns step limit, without which it stopped with a timestep error where the reference turns on. With the fault on the extracted core, the dc sweep stopped at 0.08 V with a timestep error at slow_cold in the sign-off run of revision d8bd220, which is not a catch. The fault stands in signoff/pending as a listed miss.
     - reference bench at every corner; planted fault tail_startup_off
   * - The conductance ratio on the extracted core is below 2 at typical, slow_hot and fast_cold, because the coil had to shrink to 72.9 pH and its loss rose as 1/L.
     - misses conductance_ratio
     - None yet after five attempts (doc/failures/extracted-conductance.md) and a design study with the model (doc/model.md). Less fixed capacitance on the tank would let the coil grow.
     - conductance bench at every corner, listed in signoff/pending

Review of the drawn core
------------------------

The macro with its drawn core was reviewed from its netlists, its extraction and its waveforms, and its rows were run between the signed corners. Each finding names the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The fast, hot end of the range was not a corner. At ff, 1.43 V and 105 C a fast part trimmed to band 13 covered 23.898 to 24.740 GHz and its conductance ratio was 1.409.
     - misses tuning_low and conductance_ratio at a corner of the specification
     - fast_hot is a corner of the lock and of signoff/elvnr_core.toml. The bottom of a fast part's band rose about 270 MHz from -40 to 105 C, about half of it from the stage's capacitance at the amplitude, which falls as the PTAT tail rises, and about 40% from the varactor. A second varactor device (Nx=4), 40 um coupling caps and a lower gate bias (now 0.2 vcc plus 0.131 vdig) put more of the range below vtune 0.75 V (doc/failures/band-bottom-hot.md). The trimmed band at fast_hot now covers 23.788 to 24.868 GHz. The conductance ratio at fast_hot, 1.353, is still open.
     - every row at fast_hot; tuning bench at every corner (sign-off run of the working tree, 2026-12-26)
   * - The stage's real part is at most w Cs/2, and the coil's loss grows with the tank's capacitance and with temperature, so the ratio is at most about (Q/2)(Cs/Ctot).
     - the route of the plan cannot close conductance_ratio
     - A design study with the model at every corner at the trimmed codes (doc/model.md, design study of the tank) and a drawn attempt with C1 and Ce doubled, which read 1.76 at slow_hot and 1.67 at fast_hot (doc/failures/extracted-conductance.md). No candidate holds 2 at both hot corners at today's base swing within the supply limit. The row stays open in signoff/pending.
     - make study; conductance bench at every corner
   * - Each bank unit that is on added about 0.21 mS a side, a unit Q near 7.5, so the bank added 2.7 mS at band 13.
     - the largest loss after the coil for a fast part
     - The unit switch is w=14u with six fingers, its source and drain sit at 0.05 vdig when on, and the unit cap is flipped so that its bottom plate sits on the switch node. The drawn path from cap to switch is 1.4 to 1.7 ohm, against 8.8 to 11.8 ohm before, and the unit's on-state Q at fast_hot is 15.3 on the extracted core (doc/bank.md, doc/layout.md).
     - benches/bank_unit_ac.sp at every corner; conductance bench at fast_hot and fast_cold
   * - The output bench with its 30 mismatch samples at ff, 1.43 V and 105 C stopped in two samples at the operating point of a tail leg whose emitter switch is off.
     - a check that cannot run, and the hot end never run in mismatch
     - Runs that start from the kick try guides of their operating point in turn where the plain solve fails, a .nodeset of the bases and then gmin at 1e-10, which reach the same bias point (doc/failures/kick-start-operating-point.md). In the output bench with its 30 samples at fast_hot every sample ran, sample 14 with the .nodeset, and the output read 256.8 to 326.5 mV, within 250 to 400 mV (`signoff sim signoff/elvnr.toml output --corner fast_hot --samples 30`, extracted core, 2026-12-26). The tail legs were not changed, and the leg that is off keeps its trickle.
     - the output bench with 30 samples at fast_hot, once outside CI
   * - The tuning curve and the tail current follow vdig. A slow part at 105 C and 1.43 V with vdig at 1.26 V missed 24.5 GHz by 18 MHz.
     - misses tuning_high inside the specification's ranges
     - The larger varactor range covers it: with vdig at 1.26 V at slow_hot the trimmed band covers 23.626 to 24.642 GHz, and with vdig at 1.14 V at fast_cold 23.467 to 24.680 GHz (both cells extracted, 2026-12-26). In that revision the varactor's gate bias and the tail switches took their level from vdig, so the band moved 30 to 54 MHz and the output peak about 33 mV over vdig's range (doc/crossings.md). The replica switch now takes its gate from en and the gate bias takes 0.2 vcc plus 0.131 vdig, and these two points were not run again.
     - tuning and conductance with vdig at the other end, once outside CI; the function bench at every crossing (make crossings)

Faults found with the drawn output cell
---------------------------------------

The buffer and the detector were drawn as a second cell, elvnr_output, and every row of the macro was run with both cells extracted. Of the review of the drawn core, this work covers the part of finding 15 that concerns the coupling caps' plates; the others were found on the way.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The buffer's coupling caps had their bottom plates on bp and bn, so the plates' substrate capacitance would join the tank once drawn.
     - tank capacitance and loss on the base (finding 15)
     - The coupling caps have their top plates on bp and bn and their bottom plates on the follower side (circuits/elvnr_buffer.sp). Magic finds 7.0 fF on bp in the drawn cell, 2.8 fF of it to ground, and 16.6 fF on ap behind the cap (tools/extract_output.py, 2026-12-26).
     - `make extract`; every row of the macro on both extracted cells (sign-off run of the working tree, 2026-12-26)
   * - The drawn output path loads each base with about 31 fF where the schematic estimated 8 fF, and the trim's bands fell about two codes, which brought the ff part near the top of the bank.
     - moves every trimmed band
     - The coil was re-centred to 64.3 pH a side, and the tables were made again from the macro with both cells extracted (doc/failures/output-cell-band-shift.md). The trim picks band 0 for the ss part, 6 for tt and 14 for ff; the trimmed band covers 23.423 to 24.805 GHz over the five corners, with 31 MHz of room to 23.8 GHz at fast_hot.
     - tuning bench at every corner, output table and band table generators
   * - The drawn cell's wiring capacitance took 5.5 to 15.3% of the out peak, most of it on the sink gate lines gp and gn, so the sinks pulled less on the down swing.
     - output_corners at slow_cold
     - The sink gate generator's diode went from 2.55 to 2.2 um, a sink to diode width ratio of 18.2 in place of 15.7 (doc/failures/output-cell-wiring-loss.md). The macro reads 286.0 to 314.7 mV of trimmed output over the five corners.
     - output_cell rows of signoff/elvnr_output.toml, output bench at every corner
   * - The trickle resistors are drawn as five 20 um rhigh segments, whose contact ends made them about 2% larger than the single 100 um devices of the schematic.
     - the drawn cell against its schematic
     - The schematics write the segments as drawn (doc/failures/output-trickle-segments.md). The drawn devices read within 0.92% of the schematic on the reading and 0.53% on the out peak.
     - output_cell rows of signoff/elvnr_output.toml at every corner
   * - A layout slip that leaves the dummy's 143 ohm load unstrapped from ground would unbalance the bases.
     - a layout fault of the new cell
     - Planted as output_dummy_load_open; the sign-off's extraction in `make extract`, the first step of the cell's bench, refuses the patched layout.
     - faults check of signoff/elvnr_output.toml
   * - en falling at tail code 5 pulls the off bit-1 gate line 0.17 V below ground (1.43 V on its inverter pmos).
     - blocks mos_peak
     - Shielded enable lines, 30 fF on each nand series node (doc/failures/tail-gate-line-coupling.md).
     - stress bench en cycle
   * - A trimmed ff part with slow passives drives 236 mV at -40 C, 1.57 V, vdig 1.14 V, because the replica gate followed vcc.
     - blocks output at a crossing
     - Replica gate on en (doc/failures/output-vdig-replica.md).
     - make crossings, output case
   * - A trimmed ff part runs at 23.806 GHz at 105 C, 1.57 V, vdig 1.14 V, vtune 0.2 V.
     - blocks tuning at a crossing
     - Varactor gate bias 0.2 vcc plus 0.131 vdig (doc/failures/band-bottom-vcc-vdig.md): 23.798 GHz.
     - make crossings, tuning case
   * - A trimmed ff part with slow passives drives 240.9 mV at -40 C, 1.43 V, vtune 0.2 V.
     - blocks output at a crossing
     - Not mended after three attempts; listed in signoff/pending (doc/failures/output-cold-low-vcc.md).
     - make crossings, output cases

Sleep mode, not built yet
-------------------------

The review of the drawn core also found three faults of the planned sleep mode (findings 17 to 19: lv PMOS devices of the vcc domain with nearly all of vcc across them in sleep, about twenty npn13G2 at zero current, and an active-high sleep pin that reads as awake while vdig is down). The macro has no sleep mode and no bias_en pin in this revision, so none of these is repaired or covered by a run. A first cut of the core's sleep devices put vcc across the reference's nx=8 device in sleep (doc/failures/sleep-first-cut.md) and was not taken into the macro. They are not rows of the specification's lock, and signoff/pending lists the mode as not built.

The fourth finding, the little isolation that one emitter follower gives the oscillator from its load, is now measured.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Only the output follower lies between bp and out, so a load on the 2:1 VSWR circle moves the frequency (finding 20).
     - pulling far above a radar LO's, and a conductance ratio that moves with the load
     - The pulling and the conductance ratio into 25, 100, 40+j30 and 40-j30 ohm are measured and published as a stretch row (doc/vco_figures.md). The bench reads 102.7 to 115.9 MHz peak to peak against the goal of 20 MHz, and a least conductance ratio 0.03 to 0.10 under the ratio into 50 ohm (`signoff sim` at every corner, both cells extracted, 2026-12-26). A stage that isolates the base remains the remedy, and the goal stays open.
     - pulling bench at every corner

Faults found with the model, the logic and the flow
---------------------------------------------------

These were found while the model took its records at every corner and the band-search logic went through its bench and the OpenROAD flow.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The clock groups between clk_ref and clk_div also cut the Gray count of the frequency counter into its first sampling flops, so a bus skew above one clk_div period (8 ns) would go untimed and a sample could mix two counts.
     - an untimed crossing of the counter
     - The sign-off timing of the flow reads flow/crossing.sdc after the main constraints, which bounds the crossing with set_max_delay 8 ns and cuts its hold check (doc/flow.md). The bound has 7.44 ns of slack at the slow corner (flow bench on the routed block, 2026-12-25).
     - flow bench, slack_slow_ns and slack_fast_ns
   * - The band-search bench drove rst_n to 0 at time 0 with no falling edge and held clk_div idle, so the clk_div domain stayed unknown and 404 checks failed.
     - a bench that cannot judge the logic
     - rst_n goes from X to 0 at 1 ns in both benches (doc/failures/logic-bench-reset-edge.md).
     - logic bench, logic_bench and logic_reset
   * - The model's negative conductance over tank conductance reads 3 to 10% above the conductance bench at the trimmed codes (2.054 from the model against 1.958 from the extracted core at typical, 2026-12-25), because the bench on the extracted core counts the idle stage's passive loss as tank and the two read at slightly different frequencies.
     - the model cannot stand in for conductance_ratio
     - None. The model's figure is printed beside the bench's, and the row is judged on the transistors alone.
     - model bench (model_gneg_ratio) and conductance bench
   * - ngspice has no .noise with the KLU solver that the sign-off header now selects, and the noise run stopped with "Noise simulation is not (yet) supported".
     - no phase-noise figure
     - The noise deck selects the sparse solver before its .noise (benches/noise.py). It read -102.57 dBc/Hz at typical, as before (noise bench, extracted core, 2026-12-25).
     - noise bench at every corner
   * - A planted coil fault with a tenfold series loss stopped the core, so the production trim in the model bench refused to run and no model figure moved.
     - the circuit fault showed no model figure
     - The circuit fault became a digit slip of the coil inductance (coil_inductance_digit), which moves the model's frequency and conductance (doc/model.md) and which function_typical catches.
     - planted fault coil_inductance_digit
