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
     - Frequency runs start from a differential initial condition and last 2.5 ns. The tuning bench runs 35 runs, a separate kvco bench 112, and the 12-point sweep is a make target. One run of the whole of CI on a clean clone took 37 minutes on 8 cores.
     - wall time of each bench in the CI log
   * - A part is trimmed at 27 C and 1.5 V and used at 105 C or at 1.43 V and -40 C with the same codes, but a bench that trims at the corner itself picks new codes and hides the drift.
     - hides misses of tuning and output rows
     - Every bench that needs codes runs the production trim at 27 C, 1.5 V and vdig 1.2 V with the corner's process, then holds both codes while it measures at the corner.
     - tuning, kvco, conductance, startup, output and noise benches at every corner
   * - The core's own .ac includes the bank and varactor loss, so the ratio of core to tank conductance reads high.
     - passes a conductance ratio that misses
     - The schematic bench drives the stage with its tail alone and counts the bank, varactor, buffer and detector loss in the tank. The extracted core is one unit, so there the bench must repeat the .ac with the tail off and move that conductance to the tank.
     - conductance bench (schematic); the extracted case is listed as open until the core is drawn
   * - A start-up record as long as the limit cannot show a start-up slower than the limit, because the last value is taken as final.
     - passes a slow start-up
     - The start-up run lasts 20 ns, and t90 refuses a record whose last two 2 ns windows differ by more than 1%.
     - startup bench, t90 unit tests with a growing record
   * - An extracted core that drops wire resistance or half of the wiring capacitance reads a higher conductance ratio and a higher frequency than the silicon.
     - hides misses of binding rows
     - The extracted netlist must carry the whole wiring capacitance and the series resistance of the base, emitter, coil pin and bank wiring, vias included.
     - listed as open until the core is drawn
   * - The stress runs start from the en edge alone, so a run that never oscillates shows low device voltages and passes.
     - passes the stress rows without swing
     - Stress and supply runs carry the seeded tank noise, run to a settled amplitude, and fail unless the last two windows agree within 1%.
     - stress and supply benches
