import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import extract_core  # noqa: E402

VALUES = {"pin": 0.05, "coupling": 0.15, "bank": 0.19, "base": 0.58, "emitter": 0.32, "ce": 0.14, "unit_bp": 1.7, "unit_bn": 1.4}
VARACTOR = (
    ["vgp", "well", "vgn", "gnd"],
    [("xvar", {"w": "9.74u", "l": "0.3u", "Nx": 10}), ("xvar2", {"w": "9.74u", "l": "0.3u", "Nx": 4})],
)


def core_netlist(drop=None):
    lines = [".subckt elvnr_core vcc vdig gnd bp bn ct"]
    lines += [
        "Xstage_xq1 vcc bp emp gnd npn13g2 nx=8",
        "Xstage_xq2 vcc bn emn gnd npn13g2 nx=8",
        "X1 bp emp cap_cmim l=14.3u w=14.3u",
        "X2 bn emn cap_cmim l=14.3u w=14.3u",
        "X3 emp gnd cap_cmim l=15.2u w=15.2u",
        "X4 emn gnd cap_cmim l=15.2u w=15.2u",
        "X5 xbank_vgp bp cap_cmim l=40u w=40u",
        "X6 xbank_vgn bn cap_cmim l=40u w=40u",
        "Cw0 bp gnd 3e-14",
        "Cw1 bp emp 1.2e-14",
    ]
    for index in range(15):
        lines.append(f"Xa{index} bp unit_a{index} cap_cmim l=3.1u w=3.1u")
        lines.append(f"Xb{index} bn unit_b{index} cap_cmim l=3.1u w=3.1u")
    lines.append(".ends elvnr_core")
    return "\n".join(line for line in lines if line.split()[0] != drop) + "\n"


def test_stack_resistance_divides_each_level_by_its_cuts():
    counts = {"V1": 4, "V2": 2, "TV1": 1}
    assert extract_core.stack_resistance(counts, ["V1", "V2", "TV1"]) == pytest.approx(9.0 / 4 + 9.0 / 2 + 2.2)


def test_stack_resistance_refuses_a_level_without_cuts():
    with pytest.raises(extract_core.ExtractionError, match="no V3 cut"):
        extract_core.stack_resistance({"V3": 0}, ["V3"])


def test_path_resistance_adds_levels_and_runs_in_series():
    counts = {"TV2": 4, "V2": 63, "V1": 15}
    runs = [["M2", 1.885, 0.86], ["M5", 3.0, 3.4]]
    expected = 1.1 / 4 + 9.0 / 63 + 9.0 / 15 + 0.088 * 1.885 / 0.86 + 0.088 * 3.0 / 3.4
    assert extract_core.path_resistance(counts, runs) == pytest.approx(expected)


def test_path_resistance_refuses_a_level_without_cuts():
    with pytest.raises(extract_core.ExtractionError, match="no V1 cut"):
        extract_core.path_resistance({"V2": 63, "V1": 0}, [])


def test_strip_counts_squares():
    assert extract_core.strip("TM2", 40.0, 4.0) == pytest.approx(0.11)


def test_rewrite_splits_the_tank_nets():
    text = extract_core.rewrite(core_netlist(), VARACTOR, VALUES)
    assert "Xstage_xq1 vcc bp_base emp_emitter gnd npn13g2 nx=8" in text
    assert "X1 bp_stage emp cap_cmim l=14.3u w=14.3u" in text
    assert "X3 emp_ce gnd cap_cmim l=15.2u w=15.2u" in text
    assert "X5 xbank_vgp bp_coupling cap_cmim l=40u w=40u" in text
    assert "Xa0 bp_bank unit_a0_plate cap_cmim l=3.1u w=3.1u" in text
    assert "Xb0 bn_bank unit_b0_plate cap_cmim l=3.1u w=3.1u" in text
    assert "Cw1 bp_bank emp 1.2e-14" in text
    assert "Rwire_bp_pin bp bp_coupling 0.05" in text
    assert "Rwire_bp_base bp_stage bp_base 0.58" in text
    assert "Rwire_xa0 unit_a0_plate unit_a0 1.7" in text
    assert "Rwire_xb0 unit_b0_plate unit_b0 1.4" in text
    assert "Xbank xbank_vgp xbank_well xbank_vgn gnd elvnr_core_varactor" in text
    assert "xvar gate_p well gate_n sub sg13_hv_svaricap w=9.74u l=0.3u Nx=10" in text
    assert "xvar2 gate_p well gate_n sub sg13_hv_svaricap w=9.74u l=0.3u Nx=4" in text
    assert text.count("Rwire_") == 2 * 6 + 30


def test_rewrite_refuses_a_missing_tank_device():
    with pytest.raises(extract_core.ExtractionError, match="bp_stage"):
        extract_core.rewrite(core_netlist(drop="X1"), VARACTOR, VALUES)
    with pytest.raises(extract_core.ExtractionError, match="30 bank unit caps"):
        extract_core.rewrite(core_netlist(drop="Xa3"), VARACTOR, VALUES)


def test_slice_resistance_counts_squares():
    layers = {"TM2": [(0.0, 0.0, 4.0, 40.0)]}
    assert extract_core.slice_resistance(layers, (0.0, 0.0, 4.0, 40.0), "y") == pytest.approx(0.11)


def test_slice_resistance_puts_layers_in_parallel():
    layers = {"TM2": [(0.0, 0.0, 4.0, 40.0)], "TM1": [(0.0, 0.0, 4.0, 40.0)]}
    expected = 40.0 / (4.0 / 0.011 + 4.0 / 0.018)
    assert extract_core.slice_resistance(layers, (0.0, 0.0, 4.0, 40.0), "y") == pytest.approx(expected)


def test_slice_resistance_adds_slices_in_series():
    # 4 um wide for the first 20 um and 8 um wide for the rest
    layers = {"TM2": [(0.0, 0.0, 4.0, 20.0), (0.0, 20.0, 8.0, 40.0)]}
    expected = 0.011 * 20.0 / 4.0 + 0.011 * 20.0 / 8.0
    assert extract_core.slice_resistance(layers, (0.0, 0.0, 8.0, 40.0), "y") == pytest.approx(expected)


def test_slice_resistance_runs_along_x_and_clips_to_the_box():
    layers = {"M5": [(-5.0, 0.0, 15.0, 2.0)]}
    assert extract_core.slice_resistance(layers, (0.0, 0.0, 10.0, 2.0), "x") == pytest.approx(0.088 * 10.0 / 2.0)
    assert extract_core.slice_resistance(layers, (0.0, 0.0, 10.0, 1.0), "x") == pytest.approx(0.088 * 10.0 / 1.0)


def test_slice_resistance_refuses_an_open_or_empty_section():
    layers = {"TM2": [(0.0, 0.0, 4.0, 10.0), (0.0, 12.0, 4.0, 40.0)]}
    with pytest.raises(extract_core.ExtractionError, match="no metal across"):
        extract_core.slice_resistance(layers, (0.0, 0.0, 4.0, 40.0), "y")
    with pytest.raises(extract_core.ExtractionError, match="empty section"):
        extract_core.slice_resistance(layers, (0.0, 5.0, 4.0, 5.0), "y")


def test_net_capacitance_sums_both_ends():
    total, ground = extract_core.net_capacitance(core_netlist(), ["bp", "emp"])
    assert total["bp"] == pytest.approx(4.2e-14)
    assert ground["bp"] == pytest.approx(3e-14)
    assert total["emp"] == pytest.approx(1.2e-14)
    assert ground["emp"] == 0.0


def test_net_capacitance_refuses_a_missing_net_or_a_garbled_value():
    with pytest.raises(extract_core.ExtractionError, match="on bn"):
        extract_core.net_capacitance(core_netlist(), ["bp", "bn"])
    with pytest.raises(extract_core.ExtractionError, match="garbled"):
        extract_core.net_capacitance(core_netlist().replace("3e-14", "3e-14f"), ["bp"])
    with pytest.raises(extract_core.ExtractionError, match="without a value"):
        extract_core.net_capacitance("Cw0 bp gnd\n", ["bp"])


FINGERS = [
    ".subckt elvnr_core vcc gnd bp bn",
    "X0 na g nb gnd sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.13u pre_layout=0",
    "X6 na g nb gnd sg13_lv_nmos ad=0.85p pd=5.68u as=0.475p ps=2.88u w=2.5u l=0.13u pre_layout=0",
    "X9 nb g na gnd sg13_lv_nmos ad=0.475p pd=2.88u as=0.85p ps=5.68u w=2.5u l=0.13u pre_layout=0",
    "X84 nb g na gnd sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.13u pre_layout=0",
    "X2 na g nb gnd sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=5u l=0.13u pre_layout=0",
    "X3 na h nb gnd sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.13u pre_layout=0",
    ".ends elvnr_core",
]


def test_merge_fingers_keeps_each_net_total_area_and_perimeter():
    merged = extract_core.merge_fingers(FINGERS)
    devices = [line for line in merged if line.startswith("X")]
    assert len(devices) == 3
    words = devices[0].split()
    values = extract_core.parameters(words)
    assert words[:6] == ["X0", "na", "g", "nb", "gnd", "sg13_lv_nmos"]
    assert values["m"] == "4"
    assert values["w"] == "2.5u"
    # na holds 0.475 + 0.85 + 0.85 + 0.475 pF of diffusion over four copies, nb 1.9 pF
    assert float(values["ad"]) * 4 == pytest.approx(2.65e-12)
    assert float(values["as"]) * 4 == pytest.approx(1.9e-12)
    assert float(values["pd"]) * 4 == pytest.approx(17.12e-6)
    assert float(values["ps"]) * 4 == pytest.approx(11.52e-6)


def test_merge_fingers_leaves_other_widths_and_gates_apart():
    merged = extract_core.merge_fingers(FINGERS)
    assert FINGERS[5] in merged
    assert FINGERS[6] in merged


def test_merge_fingers_refuses_a_multiplier_already_set():
    with pytest.raises(extract_core.ExtractionError, match="multiplier"):
        extract_core.merge_fingers([FINGERS[1] + " m=2", FINGERS[2]])


def test_si_value_reads_scale_suffixes_and_refuses_garbage():
    assert extract_core.si_value("0.475p") == pytest.approx(0.475e-12)
    assert extract_core.si_value("2.88u") == pytest.approx(2.88e-6)
    assert extract_core.si_value("3e-14") == pytest.approx(3e-14)
    with pytest.raises(extract_core.ExtractionError, match="garbled"):
        extract_core.si_value("0.4x5p")


COUPLINGS = [
    ".subckt elvnr_core vcc gnd bp bn",
    "X5 bp unit_a cap_cmim l=3.1u w=3.1u",
    "Rwire_x5 unit_a sw_a 1.7",
    "Cw0 bp gnd 3e-14",
    "Cw1 sw_a ctl 1e-16",
    "Cw2 ctl vdig 2e-16",
    "Cw3 ctl vdig 5e-16",
    "Cw4 bias ctl 1e-16",
    ".ends elvnr_core",
]


def test_rf_nets_reach_through_capacitors_and_wire_resistors():
    assert extract_core.rf_nets(COUPLINGS, ["bp"]) == {"bp", "unit_a", "sw_a"}


def test_small_couplings_off_the_rf_path_go_to_ground_with_their_total():
    lines, moved = extract_core.merge_small_couplings(COUPLINGS, 0.3e-15)
    assert moved == 3
    assert "Cw1 sw_a ctl 1e-16" in lines
    assert "Cw3 ctl vdig 5e-16" in lines
    assert "Cmoved_ctl ctl gnd 3e-16" in lines
    assert "Cmoved_vdig vdig gnd 2e-16" in lines
    assert "Cmoved_bias bias gnd 1e-16" in lines
    assert lines[-1] == ".ends elvnr_core"
    before, _ = extract_core.net_capacitance("\n".join(COUPLINGS), ["ctl", "vdig", "bias"])
    after, _ = extract_core.net_capacitance("\n".join(lines), ["ctl", "vdig", "bias"])
    assert after == pytest.approx(before)


def test_small_couplings_refuse_a_capacitor_without_value():
    with pytest.raises(extract_core.ExtractionError, match="without a value"):
        extract_core.merge_small_couplings(COUPLINGS[:4] + ["Cw9 ctl vdig", ".ends elvnr_core"])


def test_varactor_nodes_of_every_device():
    bank = "xvar vgp well vgn gnd sg13_hv_svaricap w=9.74u l=0.3u Nx=10\nxvar2 vgp well vgn gnd sg13_hv_svaricap w=9.74u l=0.3u Nx=4\n"
    assert extract_core.varactor_nodes(bank) == [("xvar", ["vgp", "well", "vgn", "gnd"]), ("xvar2", ["vgp", "well", "vgn", "gnd"])]


def test_varactor_nodes_refuse_devices_on_different_nodes():
    bank = "xvar vgp well vgn gnd sg13_hv_svaricap Nx=10\nxvar2 vgn well vgp gnd sg13_hv_svaricap Nx=4\n"
    with pytest.raises(extract_core.ExtractionError, match="share"):
        extract_core.varactor_nodes(bank)
    with pytest.raises(extract_core.ExtractionError, match="no sg13_hv_svaricap"):
        extract_core.varactor_nodes("xcap a b cap_cmim w=1u l=1u\n")
