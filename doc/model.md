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

The figures below come from `make records` of 2026-12-25 on the extracted core, model, which took 4.8 minutes with two ngspice runs at once. The transient and bench columns name their own runs: tuning and conductance from the CI run of d8bd220, and the model bench and conductance at typical from single runs of 2026-12-25 (`signoff sim`, extracted core).

| Corner | Trimmed codes | Model range of the band (GHz) | Tuning bench (GHz, CI) | Model KVCO of the band (GHz/V) | Model gneg_ratio | Conductance bench gneg_ratio |
|---|---|---|---|---|---|---|
| typical | band 6, tail 5 | 23.626 to 24.566 | 23.755 to 24.623 | 0.413 to 1.235 | 2.054 | 1.958 |
| slow_cold | band 1, tail 6 | 23.707 to 24.702 | 23.726 to 24.627 | 0.432 to 1.373 | 2.962 | 2.705 |
| slow_hot | band 1, tail 6 | 23.720 to 24.594 | 23.736 to 24.527 | 0.448 to 1.071 | 1.974 | 1.917 |
| fast_cold | band 13, tail 5 | 23.416 to 24.407 | 23.640 to 24.568 | 0.357 to 1.419 | 2.056 | 1.898 |

At typical the model bench gives model_stage_g_ms = -14.877 and model_gneg_ratio = 2.054 at 24.059 GHz, and the conductance bench gives stage_g_ms = -16.262 and gneg_ratio = 1.958 at the transient's 24.192 GHz. The model reads the ratio 3 to 10% above the bench at every corner, so it cannot stand in for the conductance row. Its tuning range is 7 to 10% wider than the transient's, because the varactor enters at its bias point, while the swing of the transient averages its C-V curve. KVCO peaks between vtune 0.74 and 0.81 V in every band, where the varactor's capacitance changes fastest.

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
