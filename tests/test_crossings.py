import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import crossings  # noqa: E402

NAME = "ff_wcs_cold_trimmed"


def figures(peak):
    return {"band": 3, "tail": 4, "vtune": 0.2, "out_peak_mv": peak}


def test_output_crossing_below_the_window_is_missed():
    line = crossings.output_line(NAME, figures(236.3))
    assert line.endswith("236.30 250-400 missed")
    assert line.startswith(f"{NAME} ff wcs bcs 1.57 -40 1.14 0.2 3 4 ")


def test_output_crossing_inside_the_window_is_met():
    assert crossings.output_line(NAME, figures(258.7)).endswith("258.70 250-400 met")


def test_output_crossing_above_the_window_is_missed():
    assert crossings.output_line(NAME, figures(400.5)).endswith("missed")


def test_output_crossing_without_a_peak_fails():
    try:
        crossings.output_line(NAME, {"band": 3, "tail": 4, "vtune": 0.2})
    except KeyError:
        return
    raise AssertionError("a missing peak must fail")
