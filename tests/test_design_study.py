import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import design_study  # noqa: E402

STAGE = {
    "rb": 6.7,
    "cje": 27e-15,
    "tf": 0.24e-12,
    "gm": 92e-3,
    "ro": 50e3,
    "cmu": 19e-15,
    "c1": 309e-15,
    "ce": 420e-15,
    "beta": 680.0,
    "tail_current": 3.8e-3,
}
FREQUENCY = 24.17e9


def measured(stage_scale=1.0):
    omega = 2 * math.pi * FREQUENCY
    stage = design_study.stage_increment(omega, STAGE, STAGE["gm"])
    return {
        "corner": {"temp": 27.0},
        "band": 6,
        "code": 5,
        "frequency": FREQUENCY,
        "stage_bench": stage * stage_scale,
        "tank_rest": 2.2e-3 + 1j * omega * 480e-15,
        "units": 1.4e-3 + 1j * omega * 40e-15,
        "varactor": 0.9e-3 + 1j * omega * 127e-15,
        "coil": 6.0e-3 - 1j / (omega * 73e-12),
        "capacitors": (309e-15, 345e-15),
        "stage": STAGE,
    }


def candidate(**changes):
    return dict(design_study.CANDIDATES["today"], **changes)


def test_calibration_is_one_when_the_bench_agrees_with_the_model():
    result = design_study.evaluate(measured(), candidate(), STAGE)
    assert result["calibration"] == pytest.approx(1 + 1j, rel=1e-9)
    assert result["ratio"] == pytest.approx(-result["stage_ms"] / result["tank_ms"], rel=1e-9)
    assert 0 < result["swing_v"] < 1


def test_calibration_follows_a_bench_stage_twice_the_model():
    result = design_study.evaluate(measured(2.0), candidate(), STAGE)
    assert result["calibration"].real == pytest.approx(2.0, rel=1e-9)
    assert result["stage_ms"] == pytest.approx(2 * design_study.evaluate(measured(), candidate(), STAGE)["stage_ms"], rel=1e-9)


def test_unit_q_cuts_the_loss_of_the_on_units():
    today = design_study.evaluate(measured(), candidate(), STAGE)
    better = design_study.evaluate(measured(), candidate(unit_q=15), STAGE)
    # the coil is re-centred at the new large-signal point, so its own share moves a little too
    rest_today = today["tank_ms"] - today["coil_ms"]
    rest_better = better["tank_ms"] - better["coil_ms"]
    assert rest_today - rest_better == pytest.approx(1.4 * (1 - 7.5 / 15), rel=1e-6)
    assert better["ratio"] > today["ratio"]


def test_wiring_cut_needs_a_larger_coil_and_raises_the_ratio():
    today = design_study.evaluate(measured(), candidate(), STAGE)
    cut = design_study.evaluate(measured(), candidate(wiring=30), STAGE)
    assert cut["inductance_scale"] > today["inductance_scale"]
    assert cut["coil_ms"] < today["coil_ms"]
    assert cut["ratio"] > today["ratio"]


def test_missing_block_fails():
    garbled = measured()
    del garbled["units"]
    with pytest.raises(KeyError):
        design_study.evaluate(garbled, candidate(), STAGE)
