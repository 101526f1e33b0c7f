import os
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
    # 4kTG of 7 mS at 300 K over 500 GHz is 7.6 uA, and over 100 GHz 3.4 uA
    assert spice.noise_sigma(26.85, step=1e-12) == pytest.approx(7.6e-6, rel=0.01)
    assert spice.noise_sigma(26.85) == pytest.approx(3.4e-6, rel=0.01)


MACRO_DECK = """elvnr run
.include cells.spice
.subckt wrapper a b
xinner a b elvnr_bank
.ends wrapper
xdut vcc vdig 0 en band0 band1 band2 band3 tail0 tail1 tail2 vtune out det det_ref elvnr
xcore vcc vdig 0 bp bn ct vtune band0 band1 band2 band3 tail0 tail1 tail2 en vbias elvnr_core
XB bp bn vtune band0 band1 band2 band3 vcc vdig 0 elvnr_bank
xstage vcc bp bn emp emn ct 0 elvnr_stage
xq c b e 0 npn13G2 Nx=8
.control
set num_threads=1
tran 1p 1n
.endc
.end
"""


def test_varactor_fix_for_each_bank_path():
    assert spice.varactor_fixes(MACRO_DECK) == [
        "altermod xdut.xcore.xbank.xvar:dsubw tlevc=1",
        "altermod xdut.xcore.xbank.xvar2:dsubw tlevc=1",
        "altermod xcore.xbank.xvar:dsubw tlevc=1",
        "altermod xcore.xbank.xvar2:dsubw tlevc=1",
        "altermod xb.xvar:dsubw tlevc=1",
        "altermod xb.xvar2:dsubw tlevc=1",
    ]


def test_varactor_fix_goes_first_in_control():
    lines = spice.with_varactor_fixes(MACRO_DECK).splitlines()
    control = lines.index(".control")
    assert lines[control + 1] == "altermod xdut.xcore.xbank.xvar:dsubw tlevc=1"
    assert lines[control + 7] == "set num_threads=1"
    assert lines.index("tran 1p 1n") > control + 6


def test_deck_without_varactor_is_unchanged():
    deck = "stage alone\nxstage vcc bp bn emp emn ct 0 elvnr_stage\n.control\nop\n.endc\n.end\n"
    assert spice.with_varactor_fixes(deck) == deck


def test_varactor_deck_without_control_fails():
    deck = "bank alone\nxbank bp bn vtune b0 b1 b2 b3 vcc vdig 0 elvnr_bank\n.op\n.end\n"
    with pytest.raises(spice.SimulationError, match="control"):
        spice.with_varactor_fixes(deck)


def test_unknown_altermod_target_fails():
    with pytest.raises(spice.SimulationError, match="no such device or model"):
        spice.check_log("Error: no such device or model name xnone.xvar:dsubw\n")


def test_singular_first_attempt_recovered_by_gmin_stepping_passes():
    spice.check_log((CASES / "singular_recovered.log").read_text())


def test_singular_matrix_without_recovery_fails():
    with pytest.raises(spice.SimulationError, match="singular matrix"):
        spice.check_log((CASES / "singular_unrecovered.log").read_text())


def test_subcircuit_found_only_when_defined(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".SUBCKT elvnr_core vcc gnd\n.ends elvnr_core\nxcore a b elvnr_stage\n")
    run_corner = {"netlist": netlist}
    assert spice.has_subcircuit(run_corner, "elvnr_core")
    assert not spice.has_subcircuit(run_corner, "elvnr_stage")
    assert not spice.has_subcircuit(run_corner, "elvnr_cor")
    assert spice.core_files(run_corner) == []


def test_core_level_included_for_a_schematic_core(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt elvnr_stage vcc bp bn emp emn ct gnd\n.ends elvnr_stage\n")
    assert [path.name for path in spice.core_files({"netlist": netlist})] == ["elvnr_core.sp"]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        spice.has_subcircuit({"netlist": tmp_path / "absent.spice"}, "elvnr_core")


def kick_corner(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt elvnr_core vcc\n.ends elvnr_core\n")
    return {"vdd": 1.5, "vdig": 1.2, "temp": 27.0, "header": tmp_path / "header.spice", "netlist": netlist}


def test_kick_start_holds_en_high_and_charges_the_tank(tmp_path):
    deck = spice.macro_deck(kick_corner(tmp_path), 6, 5, 0.75, 5e-9, start="kick")
    assert "venable esrc 0 1.2" in deck
    assert ".ic" not in deck
    assert ".nodeset" not in deck
    assert "inoise" not in deck
    kick = next(line for line in deck.splitlines() if line.startswith("ikick"))
    # current flows into bp: the source's second node
    assert kick.split()[1:3] == ["xdut.bn", "xdut.bp"]
    charge = spice.KICK_CURRENT * (spice.KICK_LENGTH - spice.KICK_EDGE)
    assert charge == pytest.approx(144e-15)


def test_operating_point_guides_of_the_kick_start(tmp_path):
    plain = spice.macro_deck(kick_corner(tmp_path), 6, 5, 0.75, 5e-9, start="kick")
    guided = spice.macro_deck(kick_corner(tmp_path), 6, 5, 0.75, 5e-9, start="kick", op_guide="nodeset")
    heavy = spice.macro_deck(kick_corner(tmp_path), 6, 5, 0.75, 5e-9, start="kick", op_guide="gmin")
    assert ".nodeset" not in plain and "gmin" not in plain
    assert ".nodeset v(xdut.bp)=1.500 v(xdut.bn)=1.500" in guided and "gmin" not in guided
    assert ".nodeset v(xdut.bp)=1.500 v(xdut.bn)=1.500" in heavy and ".option gmin=1e-10" in heavy


def test_operating_point_guide_needs_the_kick_start(tmp_path):
    with pytest.raises(ValueError):
        spice.macro_deck(kick_corner(tmp_path), 6, 5, 0.75, 5e-9, start="ic", op_guide="nodeset")
    with pytest.raises(ValueError):
        spice.macro_deck(kick_corner(tmp_path), 6, 5, 0.75, 5e-9, start="kick", op_guide="shake")


def test_macro_deck_takes_its_load_on_out(tmp_path):
    matched = spice.macro_deck(kick_corner(tmp_path), 6, 5, 0.75, 5e-9, start="kick")
    loaded = spice.macro_deck(kick_corner(tmp_path), 6, 5, 0.75, 5e-9, start="kick", load="rload out load 40\nlload load 0 197.7p")
    assert matched.splitlines().count("rload out 0 50") == 1
    assert "rload out 0 50" not in loaded
    assert "rload out load 40\nlload load 0 197.7p" in loaded
    for deck in (matched, loaded):
        assert deck.splitlines().count(spice.MACRO_INSTANCE) == 1


def test_unknown_start_fails(tmp_path):
    with pytest.raises(ValueError, match="unknown start"):
        spice.macro_deck(kick_corner(tmp_path), 6, 5, 0.75, 5e-9, start="shake")


def test_stopping_noise_has_its_spread_and_ends_at_zero():
    sigma = 4e-6
    points = spice.stopping_noise(sigma, 5e-9)
    times = [time for time, _ in points]
    values = [value for _, value in points[:-1]]
    assert len(points) == 1001
    assert times[-1] == pytest.approx(5e-9)
    assert points[-1][1] == 0.0
    assert all(later - earlier == pytest.approx(spice.NOISE_STEP) for earlier, later in zip(times, times[1:]))
    spread = (sum(value * value for value in values) / len(values)) ** 0.5
    # 1000 samples hold their spread within about 5%, so a factor of 2 or of sqrt 2 fails
    assert spread == pytest.approx(sigma, rel=0.15)
    assert abs(sum(values) / len(values)) < 0.2 * sigma


def test_stopping_noise_is_seeded():
    assert spice.stopping_noise(4e-6, 1e-9) == spice.stopping_noise(4e-6, 1e-9)
    assert spice.stopping_noise(4e-6, 1e-9) != spice.stopping_noise(4e-6, 1e-9, seed=2)


def test_stopping_noise_without_length_fails():
    for stop, sigma in ((0.0, 4e-6), (-1e-9, 4e-6), (5e-9, 0.0)):
        with pytest.raises(ValueError):
            spice.stopping_noise(sigma, stop)


def test_noise_start_with_stop_uses_a_pwl_that_ends(tmp_path):
    deck = spice.macro_deck(kick_corner(tmp_path), 0, 7, 1.3, 30e-9, start="noise", noise_stop=5e-9)
    assert "trrandom" not in deck
    lines = deck.splitlines()
    first = lines.index("inoise xdut.bp xdut.bn pwl(")
    assert lines[first + 1001].split()[1:] == ["5e-09", "0"]
    assert lines[first + 1002] == "+ )"
    assert "trrandom" in spice.macro_deck(kick_corner(tmp_path), 0, 7, 1.3, 30e-9, start="noise")



def test_pin_pwl_steps_each_level_in_an_edge():
    text = spice.pin_pwl([(0.0, 0), (1e-9, 1), (3e-9, 0)], high=1.26)
    assert text == "0 0 1e-09 0 1.05e-09 1.26 3e-09 1.26 3.05e-09 0"


def test_pin_pwl_takes_a_bit_of_each_code():
    steps = [(0.0, 5), (15e-9, 2), (29e-9, 5)]
    assert spice.pin_pwl(steps, [1, 0, 1], high=1.2) == "0 1.2 1.5e-08 1.2 1.505e-08 0 2.9e-08 0 2.905e-08 1.2"
    # bit 2 of codes 5, 2, 5 in the other order of levels
    assert spice.pin_pwl(steps, [0, 1, 0], high=1.2) == "0 0 1.5e-08 0 1.505e-08 1.2 2.9e-08 1.2 2.905e-08 0"
    # a level that does not change makes no edge
    assert spice.pin_pwl(steps, [1, 1, 1], high=1.2) == "0 1.2"


def test_pin_pwl_refuses_steps_out_of_order_or_too_close():
    for steps in ([(0.0, 0), (2e-9, 1), (1e-9, 0)], [(0.0, 0), (1e-9, 1), (1.03e-9, 0)], [(1e-9, 0)], []):
        with pytest.raises(ValueError):
            spice.pin_pwl(steps)
    with pytest.raises(ValueError):
        spice.pin_pwl([(0.0, 0), (1e-9, 2)])
    with pytest.raises(ValueError):
        spice.pin_pwl([(0.0, 0), (1e-9, 1)], [1])


def test_noise_start_cycles_en_and_steps_the_tail_code(tmp_path):
    deck = spice.macro_deck(
        kick_corner(tmp_path), 0, 5, 1.3, 34e-9, start="noise", noise_stop=5e-9,
        enable_edges=[(14e-9, 0), (16e-9, 1)], tail_steps=[(15e-9, 2)],
    )
    lines = deck.splitlines()
    assert "venable esrc 0 pwl(0 0 2e-10 0 2.5e-10 1.2 1.4e-08 1.2 1.405e-08 0 1.6e-08 0 1.605e-08 1.2)" in lines
    # code 5 to code 2: bits 0 and 2 fall and bit 1 rises, while en is low
    assert "vtail0 t0src 0 pwl(0 1.2 1.5e-08 1.2 1.505e-08 0)" in lines
    assert "vtail1 t1src 0 pwl(0 0 1.5e-08 0 1.505e-08 1.2)" in lines
    assert "vtail2 t2src 0 pwl(0 1.2 1.5e-08 1.2 1.505e-08 0)" in lines


def test_plain_noise_start_keeps_its_single_en_edge_and_fixed_codes(tmp_path):
    lines = spice.macro_deck(kick_corner(tmp_path), 0, 5, 1.3, 30e-9, start="noise").splitlines()
    assert "venable esrc 0 pwl(0 0 2e-10 0 2.5e-10 1.2)" in lines
    assert "vtail0 t0src 0 1.2" in lines and "vtail1 t1src 0 0.0" in lines


def test_pin_edges_need_the_noise_start(tmp_path):
    with pytest.raises(ValueError):
        spice.macro_deck(kick_corner(tmp_path), 0, 5, 1.3, 5e-9, start="kick", enable_edges=[(1e-9, 0)])
    with pytest.raises(ValueError):
        spice.macro_deck(kick_corner(tmp_path), 0, 5, 1.3, 5e-9, start="ic", tail_steps=[(1e-9, 2)])

# the run store, with a stand-in ngspice that writes its wrdata file and counts its runs


def stand_in_ngspice(tmp_path, monkeypatch, exit_code=0):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir(exist_ok=True)
    script = bin_folder / "ngspice"
    script.write_text(
        "#!/bin/sh\n"
        f"echo run >> {tmp_path / 'count'}\n"
        "out=$(sed -n 's/^wrdata \\([^ ]*\\).*/\\1/p' \"$2\")\n"
        "echo \"0 $(wc -c < \"$2\")\" > \"$out\"\n"
        "echo 'Note: run done'\n"
        f"exit {exit_code}\n"
    )
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    monkeypatch.setattr(spice, "RUN_STORE", tmp_path / "store")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))


def runs_made(tmp_path):
    count = tmp_path / "count"
    return len(count.read_text().splitlines()) if count.exists() else 0


def kept_deck(included):
    return f"title\n.include {included}\n.control\ntran 1p 1n\nwrdata wave.txt v(a)\n.endc\n.end\n"


def test_same_input_runs_once_and_both_folders_hold_the_results(tmp_path, monkeypatch):
    stand_in_ngspice(tmp_path, monkeypatch)
    cells = tmp_path / "cells.spice"
    cells.write_text("* cells of one bench\nr1 a 0 1k\n")
    spice.run(kept_deck(cells), tmp_path / "first", "trim", keep=True)
    cells.write_text("* cells of another bench\nr1 a 0 1k\n")
    spice.run(kept_deck(cells), tmp_path / "second", "trim", keep=True)
    assert runs_made(tmp_path) == 1
    assert (tmp_path / "second" / "wave.txt").read_text() == (tmp_path / "first" / "wave.txt").read_text()
    assert (tmp_path / "second" / "trim.log").read_text() == (tmp_path / "first" / "trim.log").read_text()


def test_changed_include_runs_again(tmp_path, monkeypatch):
    stand_in_ngspice(tmp_path, monkeypatch)
    cells = tmp_path / "cells.spice"
    cells.write_text("r1 a 0 1k\n")
    spice.run(kept_deck(cells), tmp_path / "first", "trim", keep=True)
    cells.write_text("r1 a 0 2k\n")
    spice.run(kept_deck(cells), tmp_path / "second", "trim", keep=True)
    assert runs_made(tmp_path) == 2


def test_changed_spiceinit_runs_again(tmp_path, monkeypatch):
    stand_in_ngspice(tmp_path, monkeypatch)
    cells = tmp_path / "cells.spice"
    cells.write_text("r1 a 0 1k\n")
    spice.run(kept_deck(cells), tmp_path / "first", "trim", keep=True)
    (tmp_path / ".spiceinit").write_text("osdi other.osdi\n")
    spice.run(kept_deck(cells), tmp_path / "second", "trim", keep=True)
    assert runs_made(tmp_path) == 2


def test_failed_run_is_not_kept(tmp_path, monkeypatch):
    stand_in_ngspice(tmp_path, monkeypatch, exit_code=1)
    cells = tmp_path / "cells.spice"
    cells.write_text("r1 a 0 1k\n")
    for folder in ("first", "second"):
        with pytest.raises(spice.SimulationError):
            spice.run(kept_deck(cells), tmp_path / folder, "trim", keep=True)
    assert runs_made(tmp_path) == 2


def test_kept_run_without_wrdata_fails(tmp_path, monkeypatch):
    stand_in_ngspice(tmp_path, monkeypatch)
    with pytest.raises(ValueError):
        spice.run("title\n.control\ntran 1p 1n\n.endc\n.end\n", tmp_path / "first", "trim", keep=True)


def test_kept_run_with_relative_include_fails(tmp_path, monkeypatch):
    stand_in_ngspice(tmp_path, monkeypatch)
    with pytest.raises(ValueError):
        spice.run(kept_deck("cells.spice"), tmp_path / "first", "trim", keep=True)


def guided_ngspice(tmp_path, monkeypatch, fails_without, message):
    """Stand-in ngspice that fails with message unless the deck holds the text fails_without."""
    stand_in_ngspice(tmp_path, monkeypatch)
    script = tmp_path / "bin" / "ngspice"
    script.write_text(
        "#!/bin/sh\n"
        f"echo run >> {tmp_path / 'count'}\n"
        f"if ! grep -q '{fails_without}' \"$2\"; then echo '{message}'; exit 1; fi\n"
        "out=$(sed -n 's/^wrdata \\([^ ]*\\).*/\\1/p' \"$2\")\n"
        "echo '0 1' > \"$out\"\n"
        "echo 'Note: run done'\n"
    )


def guided_deck(guide):
    lines = ["title", ".control", "tran 1p 1n", "wrdata wave.txt v(a)", ".endc", ".end"]
    if guide:
        lines.insert(1, f"* guide {guide}")
    return "\n".join(lines) + "\n"


def test_guided_run_tries_the_next_guide_where_the_operating_point_failed(tmp_path, monkeypatch):
    guided_ngspice(tmp_path, monkeypatch, "guide gmin", "Error: The operating point could not be simulated successfully.")
    log = spice.run_guided(guided_deck, "kick", tmp_path / "run", "trim")
    assert "run done" in log
    assert runs_made(tmp_path) == 3


def test_guided_run_stops_at_a_failure_that_is_not_the_operating_point(tmp_path, monkeypatch):
    guided_ngspice(tmp_path, monkeypatch, "guide gmin", "doAnalyses: TRAN: Timestep too small")
    with pytest.raises(spice.SimulationError):
        spice.run_guided(guided_deck, "kick", tmp_path / "run", "trim")
    assert runs_made(tmp_path) == 1


def test_guided_run_fails_when_every_guide_fails(tmp_path, monkeypatch):
    guided_ngspice(tmp_path, monkeypatch, "no deck holds this", "Error: The operating point could not be simulated successfully.")
    with pytest.raises(spice.SimulationError):
        spice.run_guided(guided_deck, "kick", tmp_path / "run", "trim")
    assert runs_made(tmp_path) == len(spice.OP_GUIDES)


def test_guided_run_of_another_start_has_no_guide(tmp_path, monkeypatch):
    guided_ngspice(tmp_path, monkeypatch, "guide gmin", "Error: The operating point could not be simulated successfully.")
    with pytest.raises(spice.SimulationError):
        spice.run_guided(guided_deck, "ic", tmp_path / "run", "trim")
    assert runs_made(tmp_path) == 1


def test_guides_also_follow_a_failed_dc_operating_point(tmp_path, monkeypatch):
    guided_ngspice(tmp_path, monkeypatch, "guide gmin", "DC solution failed -")
    log = spice.run_with_guides(guided_deck, spice.OP_GUIDES, tmp_path / "run", "core")
    assert "run done" in log
    assert runs_made(tmp_path) == 3


def test_guide_lines():
    assert spice.guide_lines(None, 1.43) == []
    assert spice.guide_lines("nodeset", 1.43) == [".nodeset v(bp)=1.430 v(bn)=1.430"]
    assert spice.guide_lines("gmin", 1.5, ("xdut.bp", "xdut.bn")) == [".nodeset v(xdut.bp)=1.500 v(xdut.bn)=1.500", ".option gmin=1e-10"]
