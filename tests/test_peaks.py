import numpy as np
import pytest

from elvnr import peaks

DEVICES = [
    ("xdut.xq1", "npn13g2", {"c": "vcc", "b": "bp", "e": "emp", "bn": "0"}),
    ("xdut.xq2", "npn13g2", {"c": "vcc", "b": "bn", "e": "emn", "bn": "0"}),
    ("xdut.xm1", "sg13_lv_nmos", {"d": "emp", "g": "en", "s": "0", "b": "0"}),
    ("xdut.xm2", "sg13_lv_pmos", {"d": "pg", "g": "pg", "s": "vcc", "b": "vcc"}),
]


def voltages(high_side):
    time = np.linspace(0, 1e-9, 11)
    swing = 0.2 * np.sin(2 * np.pi * 2e9 * time)
    voltage = {
        "0": np.zeros_like(time),
        "vcc": np.full_like(time, 1.5),
        "bp": np.full_like(time, 1.5),
        "bn": np.full_like(time, 1.5),
        "emp": 0.6 + swing,
        "emn": 0.6 + 0.5 * swing,
        "en": np.full_like(time, 1.2),
        "pg": np.full_like(time, 0.9),
    }
    if high_side == "n":
        voltage["emp"], voltage["emn"] = voltage["emn"], voltage["emp"]
    return voltage


def test_worst_vce_is_the_emitter_that_falls_furthest_in_both_orders():
    (vce, where), _ = peaks.terminal_peaks(DEVICES, voltages("p"))
    assert where == "xdut.xq1"
    # the lowest sample of the emitter is 0.6 - 0.2 sin(0.4 pi)
    assert vce == pytest.approx(0.9 + 0.2 * np.sin(0.4 * np.pi))
    (vce_swapped, where), _ = peaks.terminal_peaks(DEVICES, voltages("n"))
    assert where == "xdut.xq2"
    assert vce_swapped == pytest.approx(vce)


def test_vce_takes_collector_minus_emitter():
    voltage = voltages("p")
    voltage["emp"] = voltage["emp"] + 1.5
    voltage["emn"] = voltage["emn"] + 1.5
    (vce, _), _ = peaks.terminal_peaks(DEVICES, voltage)
    # emitters above the collector give a negative vce, never its magnitude
    assert vce == pytest.approx(-0.6 + 0.2 * np.sin(0.4 * np.pi))


def test_worst_mos_pair_is_found_with_its_terminals():
    _, (value, where) = peaks.terminal_peaks(DEVICES, voltages("p"))
    # the nmos gate sees 1.2 V to source and bulk, the pmos 0.6 V on every pair
    assert where == "xdut.xm1 gs"
    assert value == pytest.approx(1.2)
    voltage = voltages("p")
    voltage["pg"] = np.full_like(voltage["pg"], 0.1)
    _, (value, where) = peaks.terminal_peaks(DEVICES, voltage)
    assert where == "xdut.xm2 ds"
    assert value == pytest.approx(1.4)


def test_missing_node_fails():
    voltage = voltages("p")
    del voltage["pg"]
    with pytest.raises(ValueError, match="pg"):
        peaks.terminal_peaks(DEVICES, voltage)


def test_no_devices_or_no_mos_fails():
    with pytest.raises(ValueError):
        peaks.terminal_peaks([], voltages("p"))
    with pytest.raises(ValueError, match="no lv MOS"):
        peaks.terminal_peaks(DEVICES[:2], voltages("p"))
