#!/usr/bin/env python3
# hw_logic through the stock OpenROAD flow

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
RTL = [ROOT / "rtl" / name for name in
       ("hw_sync.sv", "hw_manchester.sv", "hw_correlator.sv", "hw_logic.sv")]
THREADS = 2
DERATE = 0.05
PLATFORM = "sky130hd"
DESIGN = "hw_logic"

# Corner views for timing: Liberty and the kit's extraction rules
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib"
RC_RULES = "sky130A/libs.tech/openlane/rules.openrcx.sky130A.{}.calibre"
CORNERS = {
    "slow": ("ss_n40C_1v60", "max"),
    "fast": ("ff_n40C_1v95", "min"),
}

STA_SCRIPT = """\
# Written by flow/run_flow.py
read_db {odb}
read_liberty {liberty}
read_sdc {sdc}
set_propagated_clock [all_clocks]
set_timing_derate -early {early}
set_timing_derate -late {late}

# Extract the routed wires at this corner's RC
define_process_corner -ext_model_index 0 {corner}
extract_parasitics -ext_model_file {rules}

check_setup -verbose
report_checks -path_delay max -format full_clock -digits 4
report_checks -path_delay min -format full_clock -digits 4
puts "setup_slack = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack = [sta::format_time [sta::worst_slack_cmd min] 4]"
"""


class FlowError(Exception):
    pass


def say(message):
    print(f"flow: {message}", flush=True)


def fail(message):
    raise FlowError(message)


def read_text(path, what):
    if not path.is_file():
        fail(f"{what} is missing ({path})")
    return path.read_text(errors="replace")


def one_number(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        fail(f"no {what} found")
    return found[-1]


def run_orfs(run_dir, rtl):
    env = dict(os.environ)
    env["TMPDIR"] = "/tmp"
    env.pop("VERILOG_FILES", None)
    if rtl is not None:
        env["VERILOG_FILES"] = " ".join(str(path) for path in rtl)
    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={run_dir}",
               f"NUM_CORES={THREADS}", "finish"]
    log_path = run_dir / "flow.log"
    say(f"running ORFS {PLATFORM} to the final report, log in {log_path}")
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=run_dir, env=env, text=True,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        for line in process.stdout:
            log.write(line)
            step = re.match(r"Running (\S+\.tcl), stage (\S+)", line)
            if step:
                say(f"  stage {step.group(2)}")
        status = process.wait()
    if status != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail))
        fail(f"ORFS exited with status {status}")


def read_metrics(run_dir, stage):
    path = run_dir / "logs" / PLATFORM / DESIGN / "base" / f"{stage}.json"
    try:
        return json.loads(read_text(path, f"metrics of {stage}"))
    except json.JSONDecodeError as error:
        fail(f"metrics of {stage} are unreadable ({error})")


def metric(metrics, key, stage):
    if key not in metrics:
        fail(f"metric {key} is missing from {stage}")
    return metrics[key]


def count_violations(run_dir):
    reports = run_dir / "reports" / PLATFORM / DESIGN / "base"
    logs = run_dir / "logs" / PLATFORM / DESIGN / "base"
    route_log = read_text(logs / "5_2_route.log", "detailed-route log")
    route_metrics = read_metrics(run_dir, "5_2_route")

    # Count the router's list and check it against its log and metrics
    drc_report = read_text(reports / "5_route_drc.rpt", "detailed-route DRC report")
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    logged = int(one_number(r"Number of violations = (\d+)", route_log,
                            "violation count in the detailed-route log"))
    recorded = metric(route_metrics, "detailedroute__route__drc_errors", "5_2_route")
    if not listed == logged == recorded:
        fail(f"DRC counts disagree: report {listed}, log {logged}, metrics {recorded}")

    # Read the last antenna check after detailed routing
    # Its report file stays empty when every net passes, so the count comes
    # from the log and must agree with the metrics.
    read_text(reports / "drt_antennas.log", "antenna report")
    antennas = int(one_number(r"Found (\d+) net violations", route_log,
                              "antenna violation count in the detailed-route log"))
    recorded = metric(route_metrics, "detailedroute__antenna__violating__nets", "5_2_route")
    if antennas != recorded:
        fail(f"antenna counts disagree: log {antennas}, metrics {recorded}")

    say(f"detailed-route DRC violations {logged}, antenna violations {antennas}")
    return logged + antennas


def design_size(run_dir):
    metrics = read_metrics(run_dir, "6_report")
    prefix = "finish__design__instance__"
    count = metric(metrics, prefix + "count__stdcell", "6_report")
    area = metric(metrics, prefix + "area__stdcell", "6_report")
    count -= metric(metrics, prefix + "count__class:tap_cell", "6_report")
    area -= metric(metrics, prefix + "area__class:tap_cell", "6_report")
    die = metric(metrics, "finish__design__die__area", "6_report")
    return count, area, die


def time_corner(run_dir, corner):
    library, rc = CORNERS[corner]
    pdk = Path(os.environ["PDK_ROOT"])
    odb = run_dir / "results" / PLATFORM / DESIGN / "base" / "6_final.odb"
    liberty = pdk / LIBERTY.format(library)
    rules = pdk / RC_RULES.format(rc)
    for path in (odb, liberty, rules):
        if not path.is_file():
            fail(f"timing input is missing ({path})")

    script = run_dir / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(
        odb=odb, liberty=liberty, sdc=SDC, corner=corner, rules=rules,
        early=1 - DERATE, late=1 + DERATE))
    log_path = run_dir / f"sta_{corner}.log"
    say(f"timing the routed design at {corner} ({library}, {rc} RC)")
    with open(log_path, "w") as log:
        status = subprocess.run(
            ["openroad", "-no_init", "-no_splash", "-threads", str(THREADS),
             "-exit", str(script)],
            cwd=run_dir, stdout=log, stderr=subprocess.STDOUT).returncode
    text = log_path.read_text(errors="replace")
    if status != 0 or re.search(r"^\[ERROR", text, re.MULTILINE):
        fail(f"OpenSTA at {corner} failed, see {log_path}")

    # An unclocked or unconstrained path would leave its slack out
    issues = re.findall(r"^Warning: There (?:is|are) \d+ .*$", text, re.MULTILINE)
    if issues:
        fail(f"check_setup at {corner}: " + "; ".join(issues))

    slacks = {}
    for check in ("setup", "hold"):
        value = one_number(rf"^{check}_slack = (\S+)$", text, f"{check} slack at {corner}")
        try:
            slacks[check] = float(value)
        except ValueError:
            fail(f"{check} slack at {corner} is not a number ({value})")

        # OpenSTA reports a huge slack where no path is timed
        if not math.isfinite(slacks[check]) or abs(slacks[check]) > 1e6:
            fail(f"{check} slack at {corner} has no timed path ({value})")
    say(f"  {corner}: setup {slacks['setup']:.3f} ns, hold {slacks['hold']:.3f} ns")
    return slacks


def main():
    parser = argparse.ArgumentParser(
        description="Run hw_logic through the stock ORFS flow and time it at slow and fast.")
    parser.add_argument("--rtl", nargs="+", type=Path,
                        help="sources of hw_logic in place of rtl/")
    args = parser.parse_args()

    # Check tools and sources
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            fail(f"{name} is not set")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    sources = [path.resolve() for path in args.rtl] if args.rtl else RTL
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        fail("missing sources: " + " ".join(missing))

    # Start from an empty run folder so that no old report is read
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(run_dir / folder, ignore_errors=True)
    say("sources: " + " ".join(str(path.relative_to(ROOT)) if path.is_relative_to(ROOT)
                               else str(path) for path in sources))
    say("make lvs is left out: it fails as installed on these machines")

    # Run the flow, then read and time its result
    start = time.monotonic()
    run_orfs(run_dir, sources if args.rtl else None)
    say(f"ORFS finished in {time.monotonic() - start:.0f} s")

    violations = count_violations(run_dir)
    cells, area, die = design_size(run_dir)
    slack = {corner: time_corner(run_dir, corner) for corner in CORNERS}

    # Print the figures
    print(f"cells = {cells}")
    print(f"cell_area_um2 = {area:.1f}")
    print(f"die_area_um2 = {die:.1f}")
    print(f"violations = {violations}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slack[corner]['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {slack[corner]['hold']:.4f}")
        print(f"slack_{corner}_ns = {min(slack[corner].values()):.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        say(f"FAILED: {error}")
        sys.exit(1)
