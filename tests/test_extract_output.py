import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import extract_output  # noqa: E402
from extract_core import ExtractionError  # noqa: E402


def feed(length):
    return {"runs": [["M5", 0.5, 13.0]], "cuts": {"V1": 81}, "to_base": [["M1", length, 13.0]]}


WIRING = {
    "bp": {"runs": [["TM2", 4.2, 20.0]], "cuts": {"TV2": 30}},
    "bn": {"runs": [["TM2", 4.2, 20.0]], "cuts": {"TV2": 30}},
    "ap": feed(2.9),
    "an": feed(5.8),
    "outi": {"runs": [["TM1", 6.0, 18.5]], "cuts": {"TV1": 21}},
    "outn": {"runs": [["TM1", 6.0, 18.5]], "cuts": {"TV1": 21}},
    "out": {"runs": [["TM2", 30.0, 31.2]], "cuts": {"TV2": 40}},
}


def output_netlist(drop=None):
    lines = [
        ".subckt elvnr_output bp bn out outi det det_ref vbias en vcc gnd",
        "X1 bp xbuffer_ap cap_cmim l=26u w=26u",
        "X2 bn xbuffer_an cap_cmim l=26u w=26u",
        "X3 xbuffer_bqp xbuffer_ap gnd rppd l=0.5u w=13.1u b=0",
        "X4 xbuffer_an xbuffer_bqn gnd rppd l=0.5u w=13.1u b=0",
        "Xbuffer_xqp vcc xbuffer_bqp outi gnd npn13g2 nx=10",
        "Xbuffer_xqn vcc xbuffer_bqn xbuffer_outn gnd npn13g2 nx=8",
        "X5 outi out cap_cmim l=32u w=32u",
        "X6 xbuffer_outn xbuffer_dum cap_cmim l=18.7u w=18.7u",
        "X7 det gnd cap_cmim l=26u w=26u",
        "C0 bp gnd 2e-14",
        ".ends elvnr_output",
    ]
    return "\n".join(line for line in lines if line.split()[0] != drop) + "\n"


def test_runs_add_strips_and_cut_arrays():
    values = extract_output.wire_resistances(WIRING)
    assert values["bp"] == pytest.approx(0.011 * 4.2 / 20.0 + 1.1 / 30)
    assert values["ap"] == pytest.approx(0.088 * 0.5 / 13.0 + 9.0 / 81)
    assert values["base_p"] == pytest.approx(0.110 * 2.9 / 13.0)
    assert values["base_n"] == pytest.approx(2 * values["base_p"])
    assert values["out"] == pytest.approx(0.011 * 30.0 / 31.2 + 1.1 / 40)


def test_a_missing_run_or_an_empty_cut_array_fails():
    wiring = dict(WIRING)
    del wiring["outi"]
    with pytest.raises(ExtractionError, match="outi"):
        extract_output.wire_resistances(wiring)
    wiring = dict(WIRING, out={"runs": [["TM2", 30.0, 31.2]], "cuts": {"TV2": 0}})
    with pytest.raises(ExtractionError, match="TV2"):
        extract_output.wire_resistances(wiring)


def test_rewrite_puts_each_run_in_series_with_its_device():
    values = extract_output.wire_resistances(WIRING)
    text = extract_output.rewrite(output_netlist(), values)
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.split()}
    assert lines["X1"][1:3] == ["bp_plate", "xbuffer_ap"]
    assert lines["X3"][1:3] == ["xbuffer_bqp", "xbuffer_ap_stopper"]
    assert lines["X4"][1:3] == ["xbuffer_an_stopper", "xbuffer_bqn"]
    assert lines["Xbuffer_xqp"][2] == "xbuffer_bqp_base"
    assert lines["Xbuffer_xqn"][2] == "xbuffer_bqn_base"
    assert lines["X5"][1:3] == ["outi_plate", "out_plate"]
    assert lines["X6"][1] == "xbuffer_outn_plate"
    assert lines["X7"][1:3] == ["det", "gnd"]
    assert lines["Rwire_out"][1:3] == ["out_plate", "out"]
    assert float(lines["Rwire_bp"][3]) == pytest.approx(values["bp"], rel=1e-3)
    assert text.index("Rwire_bp") < text.index(".ends elvnr_output")


def test_rewrite_fails_on_a_missing_device():
    values = extract_output.wire_resistances(WIRING)
    with pytest.raises(ExtractionError):
        extract_output.rewrite(output_netlist(drop="X5"), values)
    with pytest.raises(ExtractionError):
        extract_output.rewrite(output_netlist(drop="X3"), values)
    with pytest.raises(ExtractionError, match="elvnr_output"):
        extract_output.rewrite(output_netlist().replace("elvnr_output", "other"), values)
