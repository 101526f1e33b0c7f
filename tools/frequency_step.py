"""Step-halving run of the frequency reading at one corner: method, step, reading and run time."""

import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from elvnr import runs, spice  # noqa: E402
import corners  # noqa: E402

STEPS = {"gear": (1e-12, 0.5e-12, 0.25e-12, 0.125e-12), "trap": (1e-12, 0.5e-12, 0.25e-12)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--band", type=int, default=8)
    parser.add_argument("--tail", type=int, default=4)
    parser.add_argument("--vtune", type=float, default=0.75)
    parser.add_argument("--folder", default="build/frequency_step")
    args = parser.parse_args()

    corners.prepare(args.corner, args.folder)
    corner = spice.corner()
    readings = []
    for method, steps in STEPS.items():
        for step in steps:
            name = f"{method}_{step * 1e15:.0f}fs"
            start = time.monotonic()
            value = runs.frequency(corner, args.band, args.tail, args.vtune, corner["folder"], name, method, step)
            readings.append((method, step, value, time.monotonic() - start))

    # the finest gear run stands for the converged value
    reference = readings[len(STEPS["gear"]) - 1][2]
    print(f"{args.corner}, band {args.band}, tail {args.tail}, vtune {args.vtune} V")
    print("method  step_ps  fosc_ghz  error_pct  seconds")
    for method, step, value, seconds in readings:
        print(f"{method:6s}  {step * 1e12:7.3f}  {value / 1e9:8.4f}  {100 * (value - reference) / reference:9.3f}  {seconds:7.1f}")


if __name__ == "__main__":
    main()
