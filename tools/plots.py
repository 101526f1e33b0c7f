"""Tuning curves of every band at every corner, from the recorded sweep (make sweep), to doc/tuning.png."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def read_sweep(path, corner):
    vtune = None
    curves = {}
    for line in Path(path).read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        fields = line.split()
        if fields[0] == "corner":
            vtune = [float(value) for value in fields[2:]]
            continue
        if vtune is None:
            raise ValueError(f"{path}: data before the header line")
        if len(fields) != len(vtune) + 2:
            raise ValueError(f"{path}: ragged line: {line}")
        if fields[0] == corner:
            curves[int(fields[1])] = [float(value) for value in fields[2:]]
    if not curves:
        raise ValueError(f"{path}: no rows for corner {corner}")
    return vtune, curves


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sweep", default="doc/results/sweep.txt")
    parser.add_argument("--corners", nargs="+", default=["typical", "slow_cold", "slow_hot", "fast_cold", "fast_hot"])
    parser.add_argument("--output", default="doc/tuning.png")
    arguments = parser.parse_args()

    figure, panels = pyplot.subplots(1, len(arguments.corners), figsize=(2.6 * len(arguments.corners), 3.6), dpi=100, sharey=True)
    panels = panels if len(arguments.corners) > 1 else [panels]
    for axes, corner in zip(panels, arguments.corners):
        vtune, curves = read_sweep(ROOT / arguments.sweep, corner)
        for band, frequencies in sorted(curves.items()):
            axes.plot(vtune, frequencies, color="tab:blue" if band % 2 else "tab:orange", linewidth=1)
        axes.axhspan(23.8, 24.5, color="0.9", zorder=0)
        axes.set_xlabel("vtune (V)")
        axes.set_title(corner, fontsize=9)
        axes.grid(linewidth=0.3)
    panels[0].set_ylabel("frequency (GHz)")
    figure.suptitle("Bands 0 to 15, tail 4, extracted core", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / arguments.output)
    print(ROOT / arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
