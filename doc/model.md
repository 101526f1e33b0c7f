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
