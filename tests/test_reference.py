import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import reference  # noqa: E402
from elvnr import spice  # noqa: E402

CORNER = {"header": "header.spice", "netlist": "cells.spice", "vdd": 1.43, "vdig": 1.14, "temp": 105.0}
PROBE = reference.REFERENCE_EXTRACTED
PRINTED = f"{PROBE} = 1.096679e-04\n{reference.BIAS} = 8.836146e-01\n"
STOPPED = "Error: The operating point could not be simulated successfully.\n"


@pytest.fixture
def runs(monkeypatch, tmp_path):
    """Stand-in for spice.run that answers each deck in turn and keeps the decks it was given."""
    decks = []
    answers = []
    monkeypatch.setattr(reference, "reference_probe", lambda corner: PROBE)
    monkeypatch.setattr(spice, "core_include", lambda corner: [])

    def run(deck, folder, name, keep=False):
        decks.append(deck)
        log = answers.pop(0)
        (Path(folder) / f"{name}.log").write_text(log)
        if log == STOPPED:
            raise spice.SimulationError(f"{name}: ngspice exited with 1")
        return log

    monkeypatch.setattr(spice, "run", run)
    return decks, answers, tmp_path


def test_operating_point_that_stops_is_solved_again_with_a_guide(runs):
    decks, answers, folder = runs
    answers += [STOPPED, PRINTED]
    current, bias = reference.operating_point(CORNER, folder, "ramp_settled", ["vsupply vsrc 0 1.43"])
    assert (current, bias) == (pytest.approx(1.096679e-04), pytest.approx(0.8836146))
    assert ".nodeset" not in decks[0]
    assert ".nodeset v(xdut.bp)=1.430 v(xdut.bn)=1.430" in decks[1]


def test_operating_point_that_stops_under_every_guide_fails(runs):
    decks, answers, folder = runs
    answers += [STOPPED] * len(spice.OP_GUIDES)
    with pytest.raises(spice.SimulationError):
        reference.operating_point(CORNER, folder, "ramp_settled", ["vsupply vsrc 0 1.43"])
    assert len(decks) == len(spice.OP_GUIDES)
    assert ".option gmin=1e-10" in decks[-1]


def test_operating_point_without_its_figures_fails(runs):
    decks, answers, folder = runs
    answers += [f"{PROBE} = 1.096679e-04\n"]
    with pytest.raises(spice.SimulationError, match="was not printed"):
        reference.operating_point(CORNER, folder, "ramp_settled", ["vsupply vsrc 0 1.43"])
    assert len(decks) == 1
