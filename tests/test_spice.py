from pathlib import Path

import pytest

from elvnr import spice

CASES = Path(__file__).parent / "cases"


def test_good_log_passes():
    spice.check_log((CASES / "good_run.log").read_text())


def test_failed_operating_point_fails():
    with pytest.raises(spice.SimulationError, match="Transient op"):
        spice.check_log((CASES / "failed_op.log").read_text())


def test_stalled_transient_fails():
    with pytest.raises(spice.SimulationError, match="Timestep too small"):
        spice.check_log((CASES / "stalled_run.log").read_text())


def test_empty_log_fails():
    with pytest.raises(spice.SimulationError):
        spice.check_log("\n  \n")


def test_missing_corner_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(spice.SimulationError):
        spice.corner()


def test_bits_are_lsb_first():
    assert spice.bits(8, 4) == [0, 0, 0, 1]
    assert spice.bits(6, 3) == [0, 1, 1]


def test_noise_sigma_scales_with_temperature():
    cold = spice.noise_sigma(-40)
    hot = spice.noise_sigma(105)
    assert hot / cold == pytest.approx(((105 + 273.15) / (-40 + 273.15)) ** 0.5)
    # 4kTG of 7 mS at 300 K over 500 GHz is 7.6 uA
    assert spice.noise_sigma(26.85) == pytest.approx(7.6e-6, rel=0.01)
