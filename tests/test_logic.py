import os
import subprocess
import sys
from pathlib import Path

import pytest

from elvnr import logic, trim

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
TABLE = CASES / "logic_bands.txt"


def two_cases():
    counts = tuple(2560 - 10 * band for band in range(16))
    return [logic.Case("tt band 0", counts, 2560, 0), logic.Case("tt band 12", counts, 2440, 0)]


# band table


def test_table_reads_every_process_in_band_order():
    bands = logic.read_bands(TABLE)
    assert set(bands) == {"tt", "ss", "ff"}
    assert bands["tt"][0] == 25.6e9
    assert bands["ff"][15] == pytest.approx(25.0e9)


def test_counts_of_one_window():
    # 24.2 GHz over the prescaler of 256 in 1024 cycles of 40 MHz
    assert logic.window_counts([24.2e9]) == (2420,)
    assert logic.window_counts(logic.read_bands(TABLE)["tt"])[:3] == (2560, 2550, 2540)


def test_missing_table_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="cannot be read"):
        logic.read_bands(tmp_path / "logic_bands.txt")


@pytest.mark.parametrize(
    "old, new",
    [
        ("tt 3 2.5300e+10", "tt 3 25.3GHz"),
        ("tt 3 2.5300e+10", "tt 3"),
        ("tt 3 2.5300e+10", ""),
        ("tt 3 2.5300e+10", "tt 3 2.5800e+10"),
        ("tt 3 2.5300e+10", "tt 3 nan"),
        ("ss 15", "sf 15"),
        ("ff 15", "ff 16"),
    ],
    ids=["unit", "short line", "missing band", "rising", "nan", "process", "band range"],
)
def test_garbled_table_fails(tmp_path, old, new):
    text = TABLE.read_text()
    assert old in text
    garbled = tmp_path / "logic_bands.txt"
    garbled.write_text(text.replace(old, new, 1))
    with pytest.raises(logic.BenchError):
        logic.read_bands(garbled)


# expected results


def test_nearest_code_keeps_the_lower_code_on_a_tie():
    assert trim.nearest_code([2560, 2550, 2540], 2555) == 0
    assert trim.nearest_code([2560, 2550, 2540], 2554) == 1
    assert trim.nearest_code([2560, 2550, 2540], 2545) == 1
    assert trim.nearest_code([2560, 2550, 2540], 2546) == 1
    assert trim.nearest_code([2560, 2550, 2540], 2544) == 2


def test_cases_of_one_process():
    counts = (2565, 2554, 2543, 2533) + tuple(2522 - 10 * band for band in range(12))
    cases = {case.name: case for case in logic.process_cases("tt", counts)}

    assert (cases["tt band 2"].band, cases["tt band 2"].fail) == (2, False)
    assert (cases["tt tie 2/3"].target, cases["tt tie 2/3"].band, cases["tt tie 2/3"].fail) == (2538, 2, False)
    low, high = cases["tt near tie 0/1 low"], cases["tt near tie 0/1 high"]
    assert (low.target, low.band, low.fail) == (2559, 1, False)
    assert (high.target, high.band, high.fail) == (2560, 0, True)
    assert (cases["tt above band 0"].band, cases["tt above band 0"].fail) == (0, False)
    assert (cases["tt above band 0 past tolerance"].band, cases["tt above band 0 past tolerance"].fail) == (0, True)
    below = cases["tt below band 15 past tolerance"]
    assert (below.target, below.band, below.fail) == (counts[15] - 31, 15, True)
    assert (cases["tt restart"].first_target, cases["tt restart"].band) == (counts[3], 12)
    absent = cases["tt no divided clock"]
    assert (absent.band, absent.count, absent.fail) == (0, 0, True)


def test_case_line_order():
    case = two_cases()[1]
    fields = case.line().split()
    assert fields[:6] == ["2440", "0", "-1", "12", "0", "2440"]
    assert len(fields) == 22


# printouts


def test_known_printout():
    failed = logic.bench_failures((CASES / "logic_bench_good.log").read_text(), two_cases())
    assert failed == ["tt band 12: band got 13 expected 12"]
    assert logic.search_cycles((CASES / "logic_bench_good.log").read_text()) == [5207, 6248]


def test_truncated_printout_fails():
    with pytest.raises(logic.BenchError, match="ended before"):
        logic.bench_failures((CASES / "logic_bench_truncated.log").read_text(), two_cases())


def test_garbled_printout_fails():
    with pytest.raises(logic.BenchError, match="garbled"):
        logic.bench_failures((CASES / "logic_bench_garbled.log").read_text(), two_cases())


def test_printout_whose_end_line_disagrees_fails():
    text = (CASES / "logic_bench_good.log").read_text().replace("end 16 1", "end 16 0")
    with pytest.raises(logic.BenchError, match="disagrees"):
        logic.bench_failures(text, two_cases())


def test_reset_printouts():
    assert logic.reset_unknowns((CASES / "logic_reset_clean.log").read_text()) == []
    assert logic.reset_unknowns((CASES / "logic_reset_unknown.log").read_text()) == [
        "count[0] released",
        "count[11] released",
    ]


def test_reset_printout_without_end_fails():
    text = (CASES / "logic_reset_unknown.log").read_text().replace("reset end 40 2", "")
    with pytest.raises(logic.BenchError, match="no end line"):
        logic.reset_unknowns(text)


# driver


def test_driver_fails_without_iverilog(tmp_path):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "python3").symlink_to(sys.executable)
    environment = dict(os.environ, PATH=str(tools), SIGNOFF_DIR=str(tmp_path), ELVNR_LOGIC_BANDS=str(TABLE))
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "logic.py")], env=environment, capture_output=True, text=True
    )
    assert result.returncode != 0
    assert "iverilog is not installed" in result.stderr
    assert "failures =" not in result.stdout
