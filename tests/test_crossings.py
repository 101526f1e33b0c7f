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


TUNING = "ff_bcs_hot_157_114_trimmed"


def tuning(frequency):
    return {"band": 14, "tail": 5, "vtune": 0.2, "fosc_ghz": frequency}


def test_tuning_crossing_above_the_limit_is_missed():
    line = crossings.tuning_line(TUNING, tuning(23.8061))
    assert line == f"{TUNING} ff bcs bcs 1.57 105 1.14 0.2 14 5 23.8061 23.8 missed"


def test_tuning_crossing_below_the_limit_is_met():
    assert crossings.tuning_line(TUNING, tuning(23.7898)).endswith("23.7898 23.8 met")


def test_tuning_crossing_without_a_frequency_fails():
    try:
        crossings.tuning_line(TUNING, {"band": 14, "tail": 5, "vtune": 0.2})
    except KeyError:
        return
    raise AssertionError("a missing frequency must fail")


def test_both_output_points_at_the_low_end_of_vcc_are_kept():
    for name, vdig in (("ff_wcs_cold_143_114_trimmed", 1.14), ("ff_wcs_cold_143_126_trimmed", 1.26)):
        setting, vtune = crossings.OUTPUT_CROSSINGS[name]
        assert (setting["process"], setting["res"], setting["hbt"], setting["vdd"], setting["temp"], setting["params"]["vdig"], vtune) == ("ff", "wcs", "bcs", 1.43, -40, vdig, 0.2)
