import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import model_records  # noqa: E402


def band_table(scale=1.0):
    return {process: [scale * (25e9 - 0.1e9 * band) for band in model_records.BANDS] for process in model_records.BAND_PROCESSES}


def test_band_table_lines(tmp_path):
    path = tmp_path / "bands.txt"
    model_records.write_band_table(path, band_table())
    lines = path.read_text().splitlines()
    header = [line for line in lines if line.startswith("#")]
    entries = [line.split() for line in lines if not line.startswith("#")]
    assert "tools/model_records.py" in header[0]
    assert len(entries) == 3 * 16
    assert all(len(entry) == 3 for entry in entries)
    assert [entry[0] for entry in entries[::16]] == ["tt", "ss", "ff"]
    assert [int(entry[1]) for entry in entries[:16]] == list(range(16))
    assert float(entries[0][2]) == pytest.approx(25e9, rel=1e-6)
    assert float(entries[15][2]) == pytest.approx(23.5e9, rel=1e-6)


def test_band_table_refuses_a_missing_process(tmp_path):
    table = band_table()
    del table["ss"]
    with pytest.raises(KeyError):
        model_records.write_band_table(tmp_path / "bands.txt", table)


def test_kvco_record_reads_its_slope(tmp_path):
    limits = {"typical": {"process": "tt", "vdd": 1.5, "temp": 27, "params": {"vdig": 1.2}}}
    codes = {"typical": {"band": 1, "tail": 5}}
    slopes = 1e9 * (1 + 0.1 * np.arange(16))
    frequencies = 23e9 + slopes[:, None] * model_records.VTUNE
    path = tmp_path / "kvco.txt"
    model_records.write_kvco(path, limits, codes, {"typical": frequencies})
    rows = [line.split() for line in path.read_text().splitlines() if line.startswith("typical ")]
    kvco = {int(row[1]): [float(value) for value in row[3:]] for row in rows if row[2] == "kvco"}
    assert len(kvco) == 16
    assert kvco[1] == pytest.approx([1.1] * 50, abs=1e-4)
    assert kvco[15] == pytest.approx([2.5] * 50, abs=1e-4)
