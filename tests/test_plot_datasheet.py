import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import plot_datasheet  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_leeson_line_falls_20_db_a_decade():
    low, middle, high = plot_datasheet.leeson_line(-100.0, [1e5, 1e6, 1e7])
    assert middle == pytest.approx(-100.0)
    assert low == pytest.approx(-80.0)
    assert high == pytest.approx(-120.0)


def test_bench_log_gives_its_figures():
    figures = plot_datasheet.read_bench_log(CASES / "noise_run_typical.log")
    assert figures["pn_1mhz_dbc"] == pytest.approx(-102.57)
    assert figures["fosc_ghz"] == pytest.approx(24.0235)


def test_bench_log_without_the_phase_noise_fails(tmp_path):
    text = (CASES / "noise_run_typical.log").read_text().replace("pn_1mhz_dbc = -102.57\n", "")
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(ValueError, match="pn_1mhz_dbc"):
        plot_datasheet.read_bench_log(log)


def test_record_round_trip_keeps_the_corner_order(tmp_path):
    for corner in ("slow_hot", "typical"):
        folder = tmp_path / "runs" / "spec" / "noise" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / "noise_run_typical.log", folder / "command.log")
    rows = plot_datasheet.collect_noise([tmp_path / "runs"])
    record = tmp_path / "noise.txt"
    plot_datasheet.write_noise(record, rows, "test runs")
    assert list(plot_datasheet.read_noise(record)) == ["typical", "slow_hot"]


def test_folder_without_a_noise_run_fails(tmp_path):
    with pytest.raises(ValueError, match="no noise run"):
        plot_datasheet.collect_noise([tmp_path])


def test_ragged_record_fails():
    with pytest.raises(ValueError, match="ragged"):
        plot_datasheet.read_noise(CASES / "noise_record_ragged.txt")
