# Core model

The model in `elvnr/model.py` predicts the oscillation frequency, the negative conductance and the phase noise of the core from a handful of small-signal parameters. Each half of the core is an npn13G2 whose base sits on the tank node, with C1 from base to emitter, Ce from emitter to ground and the tail as a current sink on the emitter. The collector is at AC ground. The model looks into the base terminal, which is the resonant node, following Yun and Hong, "Accurate Equation Analysis for RF Negative Resistance circuit at High Frequency Operation Range", section II.2. That section analyses a MOS stage from its gate with the gate resistance Rg, the source capacitance Cs and ro kept. For the bipolar stage Rg becomes rb, Cgs becomes Cpi and Cs becomes Ce, and C1 and Cmu are added.

## Base admittance

The base terminal connects through rb to the internal base b'. Cpi (and rpi when given) sits across b' and the emitter, Cmu from b' to the collector, C1 from the terminal to the emitter, and Ce and ro from the emitter to ground. The current source gm v(b'e) flows from collector to emitter. With the terminal held at 1 V, the two node equations are

    v(b') (1/rb + s Cmu + y_pi) - v(e) y_pi = 1/rb
    -v(b') (y_pi + gm) + v(e) (y_pi + gm + s C1 + 1/ro + s Ce) = s C1

with y_pi = 1/rpi + s Cpi, and the base admittance is Y = (1 - v(b'))/rb + s C1 (1 - v(e)). `base_admittance` solves these exactly. No approximation is made.

With rb, Cpi and Cmu at zero and ro open, the stage reduces to the capacitive divider:

    Y = s^2 C1 Ce / (gm + s (C1 + Ce))
    Re{1/Y} = -gm / (w^2 C1 Ce)

The negative conductance is largest at gm = w (C1 + Ce), where it equals w Cs/2 with Cs = C1 Ce/(C1 + Ce). At small gm the core looks like Cs, and at large gm its capacitance falls toward zero.

## Gate-terminal form and the corrected B term

For the MOS stage (no C1, no Cgd) the node equations solve in closed form. The source node gives

    v(s) = (gm + s Cgs) v' / (gm + 1/ro + s (Cgs + Cs))

where v' is the internal gate voltage. The current through Cgs is s Cgs (v' - v(s)), so the impedance behind Rg is

    Z' = (1 + gm ro + s ro (Cgs + Cs)) / (s Cgs (1 + s ro Cs))

and the admittance at the gate terminal, Y = 1/(Rg + Z'), is

    Y = s Cgs (1 + s ro Cs) / (A + s B)
    A = 1 + gm ro - w^2 Rg ro Cgs Cs
    B = (ro + Rg) Cgs + ro Cs

A agrees with equation (9) of the paper. B is printed there as (gm + Rg) Cgs + ro Cs, which adds a conductance to a resistance. B multiplies s, so it must be a time, and the derivation gives (ro + Rg) Cgs in place of (gm + Rg) Cgs. The printed numerator of equation (8) reads 1 + s ro Cgs, whereas equations (10) and (11) follow from 1 + s ro Cs, which is also what the derivation gives. `gate_admittance_closed_form` uses the corrected form, and the unit tests show that it matches the nodal solution to 1e-10 while the printed B misses it by more than 10% between 20 and 400 GHz.

The gate shows a negative real part while B < ro Cs A, that is for

    w^2 < (gm ro^2 Cs - (ro + Rg) Cgs) / (Rg ro^2 Cgs Cs^2)

which tends to gm/(Rg Cgs Cs) as ro grows. A larger Rg narrows the region, as section III, second part, of the paper reports.

The conventional analysis looks into the source (emitter) terminal with the inductor Lg on the gate:

    Y = (gm + s Cgs) / (1 + s^2 Lg Cgs)

Its impedance is zero at w^2 = 1/(Lg Cgs), real and imaginary part alike, so that formula shows no negative resistance at its own resonance. The gate-terminal form keeps a negative real part there (about -1.7 mS with the paper's values).

## Figures reproduced from the paper

The paper gives the MOS values Lg = 268 pH, Cgs = 7.66 fF, Rg = 27.7 ohm, gm = 13.35 mS and Cs = 15 fF for the 16 um device, and Lg = 280 pH, Cgs = 3.97 fF, Rg = 42.3 ohm, gm = 7.48 mS and Cs = 15 fF for the 8 um device. It prints no ro. The oscillation frequency is taken where Im{Y + 1/(s Lg)} crosses zero.

| Figure | Paper (section III, third part) | Exact admittance, ro open | Printed equations, ro = 150 ohm |
|---|---|---|---|
| frequency, 16 um device | 144 GHz | 151.7 GHz | 143.0 GHz |
| frequency, 8 um device | 167 GHz | 173.7 GHz | 166.5 GHz |
| ratio of the two | 1.160 | 1.145 | 1.164 |
| real part at that frequency | negative | -1.90 and -0.71 mS | |

For ro from 300 ohm to open the exact frequency moves by 0.4% for the 16 um device and by 1.7% for the 8 um device. The printed equations, with the printed B, meet both figures within 1% at ro = 150 ohm, a value chosen here because the paper gives none. The figures of the paper therefore appear to come from the printed B, and the exact analysis puts both frequencies 4 to 5% higher.

## Steady state

The oscillation settles where the fundamental large-signal transconductance Gm has fallen far enough that the core exactly cancels the tank loss. With the tank a side taken as Y_tank = 1/(R + s L) + G + s C, the steady state solves

    Re{Y_core(w, Gm) + Y_tank(w)} = 0
    Im{Y_core(w, Gm) + Y_tank(w)} = 0
    Cpi = Cje + tf Gm

`steady_state` finds, for each Gm, the tank resonance as the first rising zero of the imaginary part between 1 and 200 GHz, and then searches Gm downward from the bias-point gm for the first zero of the real part. It raises when the net conductance at the bias point is not negative, because such a core does not start. When the stage gives beta, rpi = beta/Gm follows the transconductance too.

The bias-point gm is used only for the conductance row (`small_signal_conductance`). Used for the frequency it reads high, because the core capacitance rises as Gm falls toward Cs. In the unit test case (C1 = 380 fF, Ce = 450 fF, gm = 106 mS, steady Gm = 30 mS) the bias-point frequency is 7.5% above the steady state.

## Parameters

The model takes rb, Cpi, Cmu, gm, ro and rpi from an ngspice .ac of one biased stage half, fitted by `fit_hybrid_pi` to the common-emitter Y-parameters of

    y11 = 1/rpi + s (Cpi + Cmu)    y12 = -s Cmu
    y21 = gm - s Cmu               y22 = 1/ro + s (Cmu + Cout)

with rb in series with the base (Y11 = y11/(1 + rb y11), Y12 and Y21 likewise, Y22 = y22 - rb y12 y21/(1 + rb y11)). The fit starts from low-frequency estimates and minimises the relative error of all four parameters by least squares. Cout absorbs the collector capacitance so that it does not bias Cmu. Cje and tf follow from Cpi fitted at two or more bias points (`fit_cpi_line`).

| Function | Returns |
|---|---|
| `base_admittance(omega, rb, cpi, ce, gm, ro, c1, cmu, rpi)` | complex admittance at the base terminal |
| `gate_admittance(omega, rg, cgs, cs, gm, ro)` | the same for the MOS stage of the paper |
| `source_admittance`, `source_impedance(omega, gm, cgs, lg)` | conventional source-terminal formula |
| `steady_state(stage, tank)` | frequency, Gm, Cpi, core and tank conductance |
| `small_signal_conductance(stage, tank, omega)` | core and tank conductance at the bias-point gm |
| `fit_hybrid_pi(freq, y11, y12, y21, y22)` | rb, cpi, cmu, gm, ro, rpi, cout and the rms residual |
| `leeson(noise_current_density, tank_capacitance, amplitude, offset)` | phase noise in dBc/Hz |

stage holds rb, cje, tf, gm, ro, c1, ce and cmu (beta optional), and tank holds L, R, C and G for one side.

## Phase noise

Phase noise is estimated from the single-sided noise current density S_i at the tank node, as ngspice .noise gives it, and from the tank:

    L(f_m) = 10 log10( S_i / (4 C^2 (2 pi f_m)^2 A^2) )

where C is the tank capacitance and A the peak amplitude at the node. This is an estimate from .noise and the tank, not a periodic analysis, because ngspice has no periodic noise analysis.

## Records

The model is also run over the whole tuning plane, too long for CI, by `make records` (tools/model_records.py, after `make extract`). Every parameter comes from block simulations of the extracted core at the corner, with the steps of `elvnr/model_fit.py` that the model bench uses: .ac of one stage device at the tail current of the code and at half of it, .ac of copies of C1 and Ce, the coil's .ac, and the loaded core's .ac at every band at vtune 0.75 V less the simulated stage. The change with vtune comes from the varactor's own .ac, the sg13_hv_svaricap pair of circuits/elvnr_bank.sp with its coupling capacitors and gate bias, at 24 GHz. Its admittance at each vtune less that at 0.75 V is added to the tank. Each corner runs at its own conditions with the tail code that its production trim picks at test conditions.

| File | Contents |
|---|---|
| doc/results/model_kvco.txt | model frequency and local KVCO of all 16 bands at 50 vtune points from 0.2 to 1.3 V |
| doc/results/model_conductance.txt | the model's stage conductance, tank conductance and their ratio at tail codes 0 to 7, trimmed band |
| doc/model_kvco.png, doc/model_conductance.png | the same as plots |
| benches/logic_bands.txt | band table of the band-search logic, `make bands` |

The conductance is small-signal, with the bias-point gm of each code, at the model's steady-state frequency. The tank at each code is the loaded core at that code less the simulated stage, and the ratio is -stage_g / tank_g. Note that this split differs from that of the conductance bench on the extracted core. The bench takes the stage as the core with its tail on less the core with its tail off, so the idle stage's passive loss goes to the tank. The model keeps it in its stage, because rb and the device's output loss are model parameters.

The band table holds the model frequency of every band at vtune 0.75 V and tail code 4 for the processes tt, ss and ff. Each is fitted at typical, slow_cold or fast_cold taken at test conditions (27 C, vcc 1.5 V, vdig 1.2 V) with that corner's device libraries.

The figures below come from `make records` of 2026-12-26 with both cells extracted (revision 0346be4, model), which took 4.9 minutes with two ngspice runs at once. The tuning and conductance columns come from the sign-off run of the same tree on 2026-12-26 (transistors, both cells extracted).

| Corner | Trimmed codes | Model range of the band (GHz) | Tuning bench (GHz) | Model KVCO of the band (GHz/V) | Model gneg_ratio | Conductance bench gneg_ratio |
|---|---|---|---|---|---|---|
| typical | band 6, tail 5 | 23.458 to 24.649 | 23.557 to 24.678 | 0.620 to 1.557 | 1.990 | 1.883 |
| slow_cold | band 0, tail 7 | 23.589 to 24.858 | 23.609 to 24.788 | 0.617 to 1.747 | 3.019 | 2.702 |
| slow_hot | band 0, tail 7 | 23.652 to 24.763 | 23.656 to 24.685 | 0.607 to 1.360 | 1.978 | 1.905 |
| fast_cold | band 14, tail 5 | 23.237 to 24.513 | 23.423 to 24.626 | 0.564 to 1.807 | 2.011 | 1.830 |
| fast_hot | band 14, tail 5 | 23.581 to 24.663 | 23.769 to 24.805 | 0.578 to 1.355 | 1.394 | 1.363 |

The model reads the ratio 2 to 12% above the bench at every corner, so it cannot stand in for the conductance row. Its band lies up to 190 MHz lower than the transient's at the fast corners and its range is 4 to 8% wider, because the varactor enters at its bias point, while the swing of the transient averages its C-V curve.

## Design study of the tank

`make study` (tools/design_study.py) runs the model against the drawn core at every corner at its trimmed codes, for candidate changes of the stage and the tank. Each corner starts from the conductance bench's own split: .ac of the core with its tail on and off, of the loaded core and of the coil, at the frequency of a frequency run. The stage of a candidate comes from `fit_hybrid_pi` of one npn13G2 at the candidate's current, with C1 and Ce scaled, and its real and imaginary parts are scaled by the ratio of the bench's stage to the model's stage of the unchanged core at that corner (1.06 to 1.09 for the real part, 0.85 to 0.99 for the imaginary part). A wiring cut takes capacitance off the rest of the tank, a better bank unit takes loss off the units that are on (today's unit Q taken as 7.5), and the bank and varactor grow with the tank's capacitance, so that the band plan keeps its steps. The coil is then set, at its stated Q, so that the candidate resonates at the same frequency where the steady state cancels the loss, and the ratio is read as the bench reads it, the small-signal stage against the tank. The base swing follows from the steady state: the large-signal Gm over the bias-point gm gives the junction amplitude x through 2 I1(x)/(x I0(x)) (`model.compression`, `model.junction_amplitude`), and the junction's share of the base voltage (`model.junction_voltage`) turns it into the swing at the base. The supply column adds the tail DAC's change at code 7 to the supply bench's 23.814 mA, and the output column scales 315 mV by the base swing over that at typical, with the buffer's gain set to land 315 mV there. A candidate named "swing" has its DAC scale solved so that its model base swing at typical meets that figure, which stands for a buffer of the gain that lands it.

The table holds 18 of the 49 candidates of the run of 2026-12-26 on the extracted core of revision 6e54c02 (model, doc/results/design_study.txt, 1.9 minutes with three workers). "Q 15" is a bank unit of Q 15, "wiring 30" takes 30 fF of ground-like wiring off each base, "2 devices" is two Nx=10 transistors a side, and "T^n" a tail current that goes as the n-th power of absolute temperature in place of PTAT.

| Candidate | Ratio at typical, slow_cold, slow_hot, fast_cold, fast_hot | Least ratio | Model base swing at the same corners (mV) | Output (mV) | Core current, typical (mA) | Supply at code 7 (mA) |
|---|---|---|---|---|---|---|
| today | 1.96, 2.64, 1.86, 1.89, 1.40 | 1.40 | 241, 229, 239, 231, 237 | 299 to 315 | 7.66 | 23.8 |
| wiring 30 fF | 2.09, 2.81, 1.98, 2.02, 1.50 | 1.50 | 261, 246, 258, 250, 261 | 297 to 315 | 7.66 | 23.8 |
| unit Q 15 | 2.13, 2.71, 1.90, 2.15, 1.59 | 1.59 | 267, 236, 245, 268, 282 | 278 to 333 | 7.66 | 23.8 |
| tail x1.3 | 2.06, 2.85, 2.03, 1.91, 1.43 | 1.43 | 294, 274, 292, 282, 298 | 293 to 319 | 9.96 | 26.6 |
| C1, Ce x1.3 | 2.02, 2.60, 1.82, 2.09, 1.53 | 1.53 | 217, 204, 210, 213, 218 | 297 to 317 | 7.66 | 23.8 |
| C1, Ce x1.5 tail x1.5 | 2.31, 2.99, 2.11, 2.36, 1.74 | 1.74 | 274, 249, 266, 274, 293 | 286 to 336 | 11.49 | 28.4 |
| C1, Ce x1.5 tail x1.5 2 devices | 2.44, 3.27, 2.30, 2.38, 1.75 | 1.75 | 356, 323, 342, 355, 376 | 285 to 332 | 11.49 | 28.4 |
| C1, Ce x1.5 tail x1.5 Q 15 wiring 30 | 2.64, 3.23, 2.27, 2.82, 2.06 | 2.06 | 319, 271, 289, 334, 362 | 267 to 357 | 11.49 | 28.4 |
| C1, Ce x1.8 tail x1.8 Q 15 wiring 30 | 2.76, 3.30, 2.33, 3.02, 2.21 | 2.21 | 322, 270, 291, 343, 374 | 264 to 366 | 13.79 | 31.1 |
| C1, Ce x1.8 tail x1.2 Q 15 wiring 30 T^1.8 | 2.38, 2.55, 2.13, 2.53, 2.08 | 2.08 | 244, 183, 251, 218, 316 | 237 to 409 | 9.19 | 25.6 |
| C1, Ce x1.8 tail x1.2 Q 15 wiring 30 T^2.5 | 2.38, 2.31, 2.27, 2.33, 2.17 | 2.17 | 244, 160, 280, 187, 358 | 206 to 463 | 9.19 | 25.6 |
| swing 241 C1, Ce x1.5 Q 15 | 2.26, 2.73, 1.90, 2.48, 1.80 | 1.80 | 241, 211, 218, 250, 263 | 276 to 344 | 8.58 | 24.9 |
| swing 241 C1, Ce x2.0 Q 15 | 2.36, 2.78, 1.94, 2.71, 1.95 | 1.94 | 241, 208, 217, 256, 272 | 272 to 355 | 10.81 | 27.6 |
| swing 241 C1, Ce x2.5 Q 15 | 2.42, 2.79, 1.96, 2.86, 2.05 | 1.96 | 241, 206, 216, 260, 279 | 269 to 364 | 13.54 | 30.8 |
| swing 270 C1, Ce x1.5 Q 15 | 2.38, 2.90, 2.03, 2.57, 1.88 | 1.88 | 270, 234, 245, 281, 300 | 273 to 350 | 9.99 | 26.6 |
| swing 270 C1, Ce x2.0 Q 15 | 2.51, 2.97, 2.08, 2.84, 2.05 | 2.05 | 270, 230, 244, 288, 310 | 268 to 361 | 12.78 | 29.9 |
| swing 270 C1, Ce x2.0 Q 15 wiring 30 T^1.3 | 2.56, 2.91, 2.17, 2.86, 2.16 | 2.16 | 270, 220, 255, 272, 326 | 256 to 380 | 11.69 | 28.6 |
| swing 270 C1, Ce x1.8 Q 15 T^1.5 | 2.47, 2.80, 2.17, 2.65, 2.05 | 2.05 | 270, 214, 264, 260, 334 | 250 to 390 | 11.59 | 28.5 |

The model's base swing is a describing-function figure. Settled runs of the macro at the trimmed codes read 339 mV a side at typical and 309 mV at fast_hot (band 6 and band 13, tail code 5, kick start, extracted core, 2026-12-26), 1.41 and 1.30 times the model's 241 and 237 mV, so the model's 270 mV stands for about 370 mV at the base, near the 0.4 V that the collector at vcc allows.

The study gives these conclusions.

- The hot corners set the design. slow_hot and fast_hot lose Q in the coil, and fast_hot also trims to band 13, so every candidate's least ratio is at one of them.
- At the base swing of today (model 241 mV), no candidate reaches 2 at both hot corners. Larger C1 and Ce move the stage's ceiling, but the coil's loss grows with the capacitance that the bank and the varactor must add to keep the band plan, so C1 and Ce at 2.5 times their size give 1.96 at slow_hot with 30.8 mA of supply.
- A bank unit of Q 15 gives the most for nothing: 2.13 at typical and 2.15 at fast_cold, with today's stage.
- A tail that rises faster than absolute temperature helps the hot corners, but the output then leaves the 250 to 400 mV window, because the trim is made at 27 C (T^1.8: 237 to 409 mV).
- Ratios of 2.0 to 2.2 at every corner need C1 and Ce at 1.5 to 2 times their size, about 1.5 to 1.8 times the core current, a bank unit of Q 15 and 30 fF less base wiring, with a supply of 28 to 31 mA at code 7, so the output chain must give back 3 to 5 mA.

## Attempt on the drawn core

One candidate of the study was drawn and extracted: C1 and Ce at twice their size (20.2 and 21.5 um), the tail DAC at 1.63 times its current, a second varactor device of Nx=4, bank units of 4.4 by 3.3 um with a 23.3 um switch, so that the band plan still spans the process spread, and a 48.2 pH coil (make extract and `signoff run signoff/elvnr_core.toml` passed on it, 2026-12-26). The tank's capacitance grew by 51%, against the 37% that the study's scaling had assumed, because the larger unit switches and the second varactor add fixed capacitance as well as range. Small-signal .ac of the extracted core at tail code 5 (hand runs of 2026-12-26, the conductance bench's split) read as below. The bands are those that the conductance bench's trim picked at typical and fast_hot (6 and 14), with band 1 for the ss part. The last column is the closing CI run of a408a93 at its trimmed codes.

| Corner | Band | Stage (mS) | Tank (mS) | Ratio | Ratio before |
|---|---|---|---|---|---|
| typical | 6 | -25.733 | 12.241 | 2.102 | 1.956 |
| slow_cold | 1 | -23.672 | 9.542 | 2.481 | 2.619 |
| slow_hot | 1 | -23.818 | 13.545 | 1.758 | 1.850 |
| fast_cold | 14 | -25.882 | 11.220 | 2.307 | 1.895 |
| fast_hot | 14 | -26.306 | 15.791 | 1.666 | 1.409 |

The stage reached what the study gave for that candidate (-26.3 against -27.3 mS at fast_hot), but the tank came out 2.5 mS higher at fast_hot and 1.8 mS higher at slow_hot. slow_hot fell, the supply at code 7 would have risen by about 6 mA, and the design was not kept (doc/failures/extracted-conductance.md, fifth attempt).

## Planted circuit fault

The fault coil_inductance_digit (tests/faults/coil_inductance_digit.patch) types both coil halves as 42.04 pH for 52.04 pH. The model follows it, because it fits the coil from its own .ac. Applied by hand to a copy of the tree at typical (2026-12-25, extracted core), the model bench printed the following beside the unpatched run.

| Figure | Unpatched | Patched |
|---|---|---|
| trimmed tail code | 5 | 7 |
| model_fosc_ghz | 24.059 | 25.62 |
| model_tank_g_ms | 7.243 | 11.093 |
| model_gneg_ratio | 2.054 | 1.458 |
| freq_error_pct | 0.591 | 0.805 |

model_agreement still holds, since the model and the transistors move together. The sign-off catches the fault with function_typical, whose frequency at band 8 and tail 4 rose to 26.643 GHz against at most 26 in the same hand run.
