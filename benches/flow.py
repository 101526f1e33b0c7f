"""The band-search logic through the stock ORFS flow on ihp-sg13g2, then OpenSTA at each Liberty corner."""

import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from elvnr import flow_reports  # noqa: E402

DESIGN = "elvnr_band_search"
PLATFORM = "ihp-sg13g2"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# one corner a session, with the flow's own extraction of the final design
STA_SCRIPT = """\
read_liberty {liberty}
read_verilog {results}/6_final.v
link_design {design}
read_sdc {sdc}
read_spef {results}/6_final.spef
set_propagated_clock [all_clocks]
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"

read_sdc {crossing}
report_checks -from [get_clocks clk_div] -to [get_clocks clk_ref] -digits 4
set crossing [find_timing_paths -from [get_clocks clk_div] -to [get_clocks clk_ref] -path_delay max]
puts "crossing_slack_ns = [format %.4f [get_property [lindex $crossing 0] slack]]"
"""


def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "flow"
    return ROOT / "build" / "flow"


def run_flow(work, rtl, flow_home):
    sources = sorted(rtl.glob("elvnr_*.sv"))
    if not (rtl / f"{DESIGN}.sv").is_file():
        raise flow_reports.ReportError(f"{rtl}: no {DESIGN}.sv")
    command = [
        "make", "-f", str(flow_home / "Makefile"),
        f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
        f"FLOW_HOME={flow_home}",
        f"WORK_HOME={work}",
        f"ELVNR_ROOT={ROOT}",
        f"ELVNR_RTL={rtl}",
        "finish",
    ]
    # make trusts the stamps of an earlier run, which miss a change of config.mk
    for stage in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / stage, ignore_errors=True)

    print(f"flow: {len(sources)} sources from {rtl}, work folder {work}", flush=True)
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = (work / "flow.log").read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail))
        raise flow_reports.ReportError(f"flow failed with exit code {result.returncode}, see {work / 'flow.log'}")


def corner_slack(work, corner, flow_home):
    results = work / "results" / PLATFORM / DESIGN / "base"
    for name in ("6_final.v", "6_final.spef"):
        flow_reports.read(results / name)
    script = work / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(
        liberty=flow_home / "platforms" / PLATFORM / "lib" / LIBERTY[corner],
        results=results,
        design=DESIGN,
        sdc=ROOT / "flow" / "constraints.sdc",
        crossing=ROOT / "flow" / "crossing.sdc",
    ))
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                            cwd=work, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (work / f"sta_{corner}.log").write_text(output)
    if result.returncode != 0 or "Error" in output:
        raise flow_reports.ReportError(f"OpenSTA at {corner} failed, see {work / f'sta_{corner}.log'}")
    flow_reports.setup_clean(output, f"sta_{corner}.log")
    slacks = flow_reports.slacks(output, f"sta_{corner}.log")
    print(f"flow: {corner} " + ", ".join(f"{kind} {value:.4f} ns" for kind, value in slacks.items()))
    return min(slacks.values())


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl", help="folder of the logic's sources")
    parser.add_argument("--reuse", action="store_true", help="read the reports of the last run only")
    args = parser.parse_args()

    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    work = work_folder()
    work.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()

    try:
        if not args.reuse:
            run_flow(work, args.rtl.resolve(), flow_home)
        reports = work / "reports" / PLATFORM / DESIGN / "base"
        logs = work / "logs" / PLATFORM / DESIGN / "base"
        violations = flow_reports.router_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log")
        violations += flow_reports.antenna_violations(logs / "5_2_route.log")
        slack = {corner: corner_slack(work, corner, flow_home) for corner in LIBERTY}
    except flow_reports.ReportError as error:
        print(f"flow: {error}")
        return 1

    print(f"flow: {time.monotonic() - started:.0f} s")
    print(f"violations = {violations}")
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
