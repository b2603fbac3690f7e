"""Conversion control through the OpenROAD flow"""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "abbacap_ctrl"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# Parasitics at each corner are the flow's RCX rules scaled like the kit's corners,
# about 11% from nominal, up at slow and down at fast.
RC_FACTORS = {"slow": 1.11, "fast": 0.89}

# Timing at one corner, read fresh from the routed database.
CORNER_SCRIPT = """\
read_liberty {liberty}
read_db {database}
read_sdc {sdc}
set_propagated_clock [all_clocks]
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {rules}
adjust_rc -res_factor {factor} -cc_factor {factor} -gndc_factor {factor}
write_spef {spef}
read_spef {spef}
set report [open {report} w]
puts $report "corner {corner}"
close $report
report_checks -path_delay max -format full_clock_expanded -digits 4 >> {report}
report_checks -path_delay min -format full_clock_expanded -digits 4 >> {report}
report_worst_slack -max -digits 4 >> {report}
report_worst_slack -min -digits 4 >> {report}
check_setup -verbose >> {report}
report_checks -through $strobe_window_pin -path_delay min_max -format full_clock_expanded >> {report}
report_checks -from [get_ports comp] -path_delay min_max -format full_clock_expanded >> {report}
report_checks -to [get_ports {{exc rst_wide}}] -path_delay min_max -group_path_count 4 -format end >> {report}
report_power -digits 6 >> {report}
"""


class ReportError(ValueError):
    """A flow report that is missing or cannot be read."""


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def route_violations(drc_report, route_log):
    """Violations left by detailed routing, counted in its report and checked against its log."""
    listed = len(re.findall(r"^\s*violation type:", read_text(drc_report), re.MULTILINE))
    counts = re.findall(r"Number of violations = (\d+)", read_text(route_log))
    if not counts:
        raise ReportError(f"{route_log} gives no violation count")
    if int(counts[-1]) != listed:
        raise ReportError(f"{drc_report} lists {listed} violations, its log {counts[-1]}")
    return listed


def corner_slacks(report, corner):
    """(setup, hold) worst slack in ns from one corner's timing report."""
    text = read_text(report)
    if not re.match(rf"corner {corner}\n", text):
        raise ReportError(f"{report} is not the report of corner {corner}")
    slacks = []
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"{report} gives {len(found)} worst {kind} slacks, expected one")
        try:
            value = float(found[0])
        except ValueError:
            raise ReportError(f"{report} gives worst {kind} slack {found[0]!r}") from None
        # OpenSTA gives an infinite or huge slack where no path was timed.
        if not math.isfinite(value) or abs(value) >= 1e6:
            raise ReportError(f"{report} gives worst {kind} slack {found[0]}, so nothing was timed")
        slacks.append(value)
    return tuple(slacks)


def corner_leakage(report):
    """Leakage in watts from the Total row of report_power in one corner's report."""
    rows = re.findall(r"^Total((?:\s+\S+){4})\s+100\.0%$", read_text(report), re.MULTILINE)
    if len(rows) != 1:
        raise ReportError(f"{report} gives {len(rows)} power totals, expected one")
    try:
        leakage = float(rows[0].split()[2])
    except ValueError:
        raise ReportError(f"{report} gives leakage {rows[0].split()[2]!r}") from None
    if not math.isfinite(leakage) or leakage < 0.0:
        raise ReportError(f"{report} gives leakage {leakage}")
    return leakage


def worst_slacks(reports):
    """The worse setup and the worse hold slack over {corner: report}."""
    per_corner = {corner: corner_slacks(path, corner) for corner, path in reports.items()}
    if set(per_corner) != set(CORNERS):
        raise ReportError(f"reports for {sorted(per_corner)}, expected {list(CORNERS)}")
    setup = min(slacks[0] for slacks in per_corner.values())
    hold = min(slacks[1] for slacks in per_corner.values())
    return setup, hold, per_corner


def run_logged(command, log, env=None, stage_pattern=None):
    """Run a command into a log, echo the lines that name a stage, and stop on failure."""
    with open(log, "w") as output:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True, cwd=ROOT, env=env)
        for line in process.stdout:
            output.write(line)
            if stage_pattern and (found := re.search(stage_pattern, line)):
                print(f"  {found.group(1)}", flush=True)
    if process.wait() != 0:
        lines = Path(log).read_text().splitlines()
        print("\n".join(f"  | {line}" for line in lines[-30:]))
        raise SystemExit(f"{command[0]} failed with exit code {process.returncode}, see {log}")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise SystemExit("FLOW_HOME does not point at the OpenROAD flow")
    # signoff's run folder holds its own files, so the flow gets a folder inside it
    run_folder = os.environ.get("SIGNOFF_DIR")
    work = Path(run_folder).resolve() / "flow" if run_folder else ROOT / "build" / "flow"
    cores = os.environ.get("NUM_CORES") or str(len(os.sched_getaffinity(0)))
    started = time.monotonic()

    # start from an empty work folder
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # synthesise, place and route
    print(f"running the flow for {DESIGN} on {PLATFORM} with {cores} cores in {work}", flush=True)
    variables = [f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={work}", f"NUM_CORES={cores}"]
    run_logged(["make", "-f", str(Path(flow_home, "Makefile")), *variables, "route"], work / "flow.log",
               stage_pattern=r"^Running \S+, stage (\S+)")

    # time the routed design at each corner on its own
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    timing = {}
    for corner in CORNERS:
        print(f"  timing at {corner}", flush=True)
        report = work / f"timing_{corner}.rpt"
        script = work / f"timing_{corner}.tcl"
        script.write_text(CORNER_SCRIPT.format(
            liberty=Path(flow_home, "platforms", PLATFORM, "lib", LIBERTY[corner]),
            database=results / "5_route.odb", sdc=ROOT / "flow" / "constraint.sdc",
            rules=Path(flow_home, "platforms", PLATFORM, "rcx_patterns.rules"),
            factor=RC_FACTORS[corner], spef=work / f"{corner}.spef", report=report, corner=corner))
        run_logged(["openroad", "-exit", "-no_init", "-threads", "1", str(script)], work / f"timing_{corner}.log")
        timing[corner] = report

    # read the figures
    try:
        violations = route_violations(reports / "5_route_drc.rpt", work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.log")
        setup, hold, per_corner = worst_slacks(timing)
        leakage = {corner: corner_leakage(report) for corner, report in timing.items()}
    except ReportError as error:
        raise SystemExit(f"flow: {error}") from None
    for corner, (corner_setup, corner_hold) in per_corner.items():
        print(f"  {corner}: setup slack {corner_setup:.3f} ns, hold slack {corner_hold:.3f} ns, "
              f"leakage {leakage[corner] * 1e9:.3f} nW")
    print(f"  flow took {time.monotonic() - started:.0f} s")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    main()
