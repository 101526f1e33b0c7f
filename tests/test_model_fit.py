import math
from pathlib import Path

import numpy as np
import pytest

from elvnr import measure, model, model_fit
from test_model import STAGE, tank_for

CASES = Path(__file__).resolve().parent / "cases"
VTUNE = np.linspace(0.2, 1.3, 50)


# kvco from a frequency table


def test_kvco_reads_a_known_slope():
    slopes = np.array([0.8e9, 1.6e9, -0.5e9])
    table = 24e9 + slopes[:, None] * VTUNE
    kvco = measure.kvco(VTUNE, table)
    assert kvco.shape == table.shape
    for row, slope in zip(kvco, slopes):
        assert row == pytest.approx(np.full(len(VTUNE), slope), rel=1e-9)


def test_kvco_of_a_parabola_is_exact_at_both_ends():
    table = (23e9 + 0.4e9 * VTUNE**2)[None, :]
    assert measure.kvco(VTUNE, table)[0] == pytest.approx(0.8e9 * VTUNE, rel=1e-9)


def test_kvco_on_uneven_points():
    vtune = np.array([0.2, 0.3, 0.6, 0.75, 1.3])
    table = (24e9 + 1.2e9 * vtune)[None, :]
    assert measure.kvco(vtune, table)[0] == pytest.approx(np.full(5, 1.2e9), rel=1e-9)


@pytest.mark.parametrize(
    "vtune, table",
    [
        (VTUNE, np.full((2, 50), np.nan)),
        (VTUNE[::-1], np.ones((2, 50))),
        (VTUNE, np.ones((2, 49))),
        (VTUNE, np.ones(50)),
        (VTUNE[:2], np.ones((1, 2))),
        (VTUNE, [["24.1"] * 49 + ["garbled"]]),
    ],
)
def test_kvco_rejects_garbled_tables(vtune, table):
    with pytest.raises(ValueError):
        measure.kvco(vtune, table)


# conductance ratio


def test_gneg_ratio_with_known_numbers():
    assert model_fit.gneg_ratio(-15.0e-3, 7.5e-3) == pytest.approx(2.0)
    assert model_fit.gneg_ratio(-7.5e-3, 15.0e-3) == pytest.approx(0.5)


def test_gneg_ratio_follows_the_sign_of_the_stage():
    assert model_fit.gneg_ratio(4e-3, 8e-3) == pytest.approx(-0.5)


@pytest.mark.parametrize("stage, tank", [(-15e-3, 0.0), (-15e-3, -7.5e-3), (math.nan, 7.5e-3), (-15e-3, math.inf), ("x", 7.5e-3), (None, 7.5e-3), (1j, 7.5e-3)])
def test_gneg_ratio_rejects_bad_input(stage, tank):
    with pytest.raises(ValueError):
        model_fit.gneg_ratio(stage, tank)


# the model's conductance at its own frequency

def test_model_conductance_at_the_steady_state():
    tank = tank_for(STAGE, 23.0e9, 0.030)
    stage_g, tank_g, frequency, started = model_fit.model_conductance(STAGE, tank)
    assert started
    assert frequency == pytest.approx(23.0e9, rel=1e-9)
    omega = 2 * math.pi * frequency
    assert stage_g == pytest.approx(model.core_admittance(omega, STAGE, STAGE["gm"]).real)
    assert tank_g == pytest.approx(tank["G"] + (1 / (tank["R"] + 1j * omega * tank["L"])).real)
    assert model_fit.gneg_ratio(stage_g, tank_g) > 2


def test_model_conductance_of_a_core_that_cannot_start():
    tank = tank_for(STAGE, 23.0e9, 0.030)
    lossy = dict(tank, G=tank["G"] + 0.05)
    stage_g, tank_g, frequency, started = model_fit.model_conductance(STAGE, lossy)
    assert not started
    assert frequency == pytest.approx(model.oscillation_frequency(STAGE, lossy, STAGE["gm"]))
    assert model_fit.gneg_ratio(stage_g, tank_g) < 1


# tank from its parts


def test_tank_adds_the_rest_and_the_change_as_shunt_c_and_g():
    coil = {"L": 73e-12, "R": 0.7, "C": 14e-15, "G": 0.1e-3}
    omega = 2 * math.pi * model_fit.NOMINAL
    rest = 1.6e-3 + 1j * omega * 500e-15
    change = -0.2e-3 + 1j * omega * 20e-15
    tank = model_fit.tank(coil, rest, change)
    assert tank["C"] == pytest.approx(534e-15, rel=1e-9)
    assert tank["G"] == pytest.approx(1.5e-3, rel=1e-9)
    assert tank["L"] == coil["L"] and tank["R"] == coil["R"]
    assert coil["C"] == 14e-15


# varactor lines of the bank


def test_varactor_lines_of_the_bank():
    lines = model_fit.varactor_lines()
    assert [line.split()[0].lower() for line in lines] == list(model_fit.VARACTOR_DEVICES)
    assert "sg13_hv_svaricap" in lines[model_fit.VARACTOR_DEVICES.index("xvar")].lower()


@pytest.mark.parametrize(("case", "message"), [("bank_without_varactor.sp", "no xvar"), ("bank_varactor_swapped.sp", "xvar is not")])
def test_varactor_lines_refuse_a_bank_without_its_varactor(case, message):
    with pytest.raises(ValueError, match=message):
        model_fit.varactor_lines((CASES / case).read_text())


def test_varactor_admittance_fails_without_its_output(tmp_path, monkeypatch):
    corner = {"header": tmp_path / "header.spice", "temp": 27.0, "vdig": 1.2, "vdd": 1.5}
    monkeypatch.setattr(model_fit.spice, "run", lambda deck, folder, name: "")
    with pytest.raises(ValueError):
        model_fit.varactor_admittance(corner, 0.75, tmp_path, "varactor")
