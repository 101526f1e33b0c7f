"""Band-search logic in Icarus: the self-checking bench over the band tables and the reset test."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from elvnr import logic  # noqa: E402

# the model's table of every band at vtune 0.75 V, 27 C and 1.5 V; ELVNR_LOGIC_BANDS names another
TABLE = ROOT / "benches" / "logic_bands.txt"
BENCH = ROOT / "benches" / "logic_tb.sv"
RESET = ROOT / "benches" / "logic_reset_tb.sv"


def simulate(sources, folder, name, arguments=()):
    """Compile and run one Icarus bench, returning what it printed."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise logic.BenchError(f"{tool} is not installed")
    image = folder / f"{name}.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), *map(str, sources)],
        capture_output=True,
        text=True,
    )
    (folder / f"{name}_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise logic.BenchError(f"iverilog refused {name}: {compiled.stderr.strip()}")

    run = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise logic.BenchError(f"vvp stopped with code {run.returncode} in {name}")
    return run.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    table = Path(os.environ.get("ELVNR_LOGIC_BANDS", TABLE))
    rtl = sorted((ROOT / "rtl").glob("elvnr_*.sv"))
    if not rtl:
        raise logic.BenchError("no RTL under rtl/")

    cases = logic.all_cases(logic.read_bands(table))
    (folder / "cases.txt").write_text(logic.case_file(cases))
    print(f"table {table}, {len(cases)} cases of {len(logic.CHECKS)} checks")

    printout = simulate([BENCH, *rtl], folder, "bench", [f"+cases={folder / 'cases.txt'}"])
    failed = logic.bench_failures(printout, cases)
    cycles = logic.search_cycles(printout)
    if cycles:
        print(f"searches of {min(cycles)} to {max(cycles)} reference cycles")
    for line in failed:
        print(f"failed {line}")

    unknown = logic.reset_unknowns(simulate([RESET, *rtl], folder, "reset"))
    for line in unknown:
        print(f"unknown {line}")

    print(f"failures = {len(failed)}")
    print(f"unknown_outputs = {len(unknown)}")


if __name__ == "__main__":
    try:
        main()
    except logic.BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
