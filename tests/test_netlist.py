from pathlib import Path

import pytest

from elvnr import netlist

CASES = Path(__file__).parent / "cases"


def devices():
    text = (CASES / "macro_netlist.sp").read_text()
    return netlist.kit_devices(netlist.parse_subcircuits(text), "top", ["vdd", "a", "y", "0"], "xdut")


def test_devices_and_flat_nodes():
    found = {path: (kind, terminals) for path, kind, terminals in devices()}
    assert set(found) == {"xdut.xleaf.xq", "xdut.xleaf.xm", "xdut.xp"}
    kind, terminals = found["xdut.xleaf.xq"]
    assert kind == "npn13g2"
    assert terminals == {"c": "vdd", "b": "a", "e": "xdut.mid", "bn": "0"}
    kind, terminals = found["xdut.xleaf.xm"]
    assert terminals == {"d": "xdut.mid", "g": "a", "s": "0", "b": "0"}
    kind, terminals = found["xdut.xp"]
    assert kind == "sg13_lv_pmos"
    assert terminals == {"d": "y", "g": "a", "s": "vdd", "b": "vdd"}


def test_resistor_is_not_listed():
    assert not any("xr" in path for path, _, _ in devices())


def test_wrong_port_count_fails():
    text = (CASES / "macro_netlist.sp").read_text()
    with pytest.raises(netlist.NetlistError):
        netlist.kit_devices(netlist.parse_subcircuits(text), "top", ["vdd", "a"], "xdut")


def test_missing_top_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.kit_devices({}, "elvnr", [], "xdut")


def test_unterminated_subcircuit_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.parse_subcircuits(".subckt lost a b\nxq a b a a npn13G2\n")


def test_short_device_fails():
    text = ".subckt cut a b\nxq a b a npn13G2\n.ends\n"
    with pytest.raises(netlist.NetlistError):
        netlist.kit_devices(netlist.parse_subcircuits(text), "cut", ["a", "b"], "x")
