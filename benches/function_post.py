"""Figures of the function bench from its waveform file."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from elvnr import measure  # noqa: E402

WINDOW = 2e-9


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    time, (base_p, base_n, out) = measure.read_wrdata(folder / "function.txt")
    stop = time[-1]
    start = stop - WINDOW
    frequency = measure.frequency(time, base_p - base_n, start, stop)
    out_peak = measure.peak_amplitude(time, out, start, stop)
    common = measure.common_mode_ratio(time, base_p, base_n, start, stop)
    print(f"fosc_ghz = {frequency / 1e9:.4f}")
    print(f"out_peak_mv = {out_peak * 1e3:.2f}")
    print(f"common_mode_pct = {common * 100:.3f}")


if __name__ == "__main__":
    main()
