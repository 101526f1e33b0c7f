"""Supply current of the supply bench, taken only from a settled oscillation."""

import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from elvnr import measure  # noqa: E402

WINDOW = 2e-9


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    time, (base_p, base_n, supply, digital) = measure.read_wrdata(folder / "supply.txt")
    stop = time[-1]
    start = stop - WINDOW

    # a run that is not oscillating, or still growing, raises here
    measure.t90(time, base_p - base_n, 0.2e-9, WINDOW)

    window = (time >= start) & (time <= stop)
    current = -(numpy.trapezoid(supply[window] + digital[window], time[window])) / (
        time[window][-1] - time[window][0]
    )
    print(f"idd_ma = {current * 1e3:.3f}")


if __name__ == "__main__":
    main()
