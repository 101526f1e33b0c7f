"""The model's oscillation frequency against the transistor transient, at three band codes.

The model takes its parameters from block simulations at this corner (elvnr/model_fit.py):
.ac of one npn13G2 of the stage at two bias currents, .ac of copies of the stage's capacitors,
.ac of the coil, .ac of the stage with its tail, and .ac of the loaded core at each band code.
The tank is the coil plus the loaded core less the simulated stage.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from elvnr import model, model_fit, runs, spice  # noqa: E402

BANDS = (0, 8, 15)


def main():
    corner = spice.corner()
    folder = corner["folder"]
    codes = runs.trimmed_codes(corner, folder)
    code = codes["tail"]

    # stage device at its bias and at half of it, c1 and ce of the schematic at this corner
    stage = model_fit.stage_parameters(corner, code, folder, model_fit.capacitors(corner, folder))
    coil = model_fit.coil_fit(corner, codes["band"], code, folder)

    # the simulated stage, so that an error of the model's own core is never calibrated away
    simulated_stage = model_fit.simulated_stage(corner, codes["band"], code, folder)

    rests = {}
    worst = 0.0
    for band in BANDS:
        # bank, varactor, buffer and detector: the loaded core less the simulated stage
        rests[band] = model_fit.rest_of_tank(corner, band, code, folder, simulated_stage)
        tank = model_fit.tank(coil, rests[band])

        predicted = model.steady_state(stage, tank)["frequency"]
        simulated = runs.frequency(corner, band, code, 0.75, folder, f"transient_{band}")
        error = 100 * abs(predicted - simulated) / simulated
        worst = max(worst, error)
        print(f"band {band}: model {predicted / 1e9:.3f} GHz, transient {simulated / 1e9:.3f} GHz, error {error:.2f}%")

    # negative conductance at the trimmed codes, small signal at the model's own frequency
    band = codes["band"]
    if band not in rests:
        rests[band] = model_fit.rest_of_tank(corner, band, code, folder, simulated_stage)
    stage_g, tank_g, frequency, started = model_fit.model_conductance(stage, model_fit.tank(coil, rests[band]))
    if not started:
        print(f"model: no start-up at band {band}, tail {code}; conductance read at the small-signal resonance")

    print(f"rb_ohm = {stage['rb']:.2f}")
    print(f"cje_ff = {stage['cje'] * 1e15:.2f}")
    print(f"tf_ps = {stage['tf'] * 1e12:.3f}")
    print(f"gm_ms = {stage['gm'] * 1e3:.2f}")
    print(f"model_fosc_ghz = {frequency / 1e9:.4f}")
    print(f"model_stage_g_ms = {stage_g * 1e3:.3f}")
    print(f"model_tank_g_ms = {tank_g * 1e3:.3f}")
    print(f"model_gneg_ratio = {model_fit.gneg_ratio(stage_g, tank_g):.3f}")
    print(f"freq_error_pct = {worst:.3f}")


if __name__ == "__main__":
    main()
