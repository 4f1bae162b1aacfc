#!/usr/bin/env python3
"""osc_ctrl through the stock flow."""

import argparse
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from cpu_time import children_seconds  # noqa: E402

FLOW_DIR = ROOT / "flow" / "osc_ctrl"
PLATFORM = "ihp-sg13g2"
DESIGN = "osc_ctrl"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
FLOW_TIMEOUT_S = 1800
TIMING_TIMEOUT_S = 300


class FlowError(Exception):
    pass


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def drc_violations(report):
    # Every marker of the router's report starts with its type and carries its sources and box
    count = 0
    for line in report.splitlines():
        text = line.strip()
        if not text:
            continue
        if text.startswith("violation type:"):
            count += 1
        elif not (text.startswith("srcs:") or text.startswith("bbox =")):
            raise FlowError(f"unparsed line in the DRC report: {text!r}")
    return count


def last_count(log, pattern, what):
    found = re.findall(pattern, log, flags=re.MULTILINE)
    if not found:
        raise FlowError(f"no {what} in the log")
    return int(found[-1])


def route_violations(log):
    return last_count(log, r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$",
                      "final count of routing violations")


def antenna_violations(log):
    return last_count(log, r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$",
                      "antenna check")


def one_match(log, pattern, what):
    found = re.findall(pattern, log, flags=re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"expected one {what} in the timing log, found {len(found)}")
    return found[0]


def unrouted_nets(log):
    return int(one_match(log, r"^unrouted nets (\d+)\s*$", "count of unrouted nets"))


def design_size(log):
    cells, width, height = one_match(
        log, r"^design cells (\d+) die ([\d.]+) x ([\d.]+) um\s*$", "design summary")
    return int(cells), float(width), float(height)


def violations(drc_report, route_log, timing_log):
    drc = drc_violations(drc_report)
    if drc != route_violations(route_log):
        raise FlowError("the DRC report and the router's log disagree")
    return {"drc": drc, "antenna": antenna_violations(route_log),
            "unrouted": unrouted_nets(timing_log)}


def check_constraints(log):
    # Accept only the missing input delays of en and pd, which carry a path delay instead
    problems = []
    for line in log.splitlines():
        if re.match(r"^Warning: There (is|are) \d+ ", line) and \
                "input ports missing set_input_delay" not in line:
            problems.append(line.strip())
    if problems:
        raise FlowError("the constraints leave gaps: " + "; ".join(problems))


def worst_slack(log, side):
    text = one_match(log, rf"^worst slack {side} (\S+)\s*$", f"worst {side} slack")
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"unreadable worst {side} slack {text!r}") from None
    if not math.isfinite(value) or abs(value) > 1e3:
        raise FlowError(f"worst {side} slack {text} means no path was timed")
    return value


def worse(first, second):
    return min(first, second)


def run_logged(command, log_path, env, timeout, progress=None):
    start = time.monotonic()
    with open(log_path, "w") as log, open(log_path, errors="replace") as follow:
        process = subprocess.Popen(command, cwd=ROOT, env=env, stdout=log,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        while True:
            try:
                process.wait(timeout=2)
                finished = True
            except subprocess.TimeoutExpired:
                finished = False
            for line in follow.readlines():
                if progress and progress(line):
                    print(f"  {line.strip()}", flush=True)
            if finished:
                break
            if time.monotonic() - start > timeout:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()
                raise FlowError(f"{command[0]} ran past {timeout} s, see {log_path}")
    if process.returncode != 0:
        tail = Path(log_path).read_text(errors="replace").splitlines()[-15:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"{command[0]} exited with {process.returncode}, see {log_path}")


def stage_line(line):
    return line.startswith("Running ")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "flow")))
    args = parser.parse_args()
    out = Path(args.out).resolve()

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the flow's Makefile")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    platform_dir = Path(flow_home) / "platforms" / PLATFORM

    # Start from an empty work folder so that no stale result is reused
    work = out / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    env = dict(os.environ, TMPDIR="/tmp")

    # Run the whole flow
    print(f"flow: {DESIGN} on {PLATFORM} into {work}", flush=True)
    start = time.monotonic()
    command = ["make", "-f", str(Path(flow_home) / "Makefile"),
               f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}", f"WORK_HOME={work}"]
    run_logged(command, out / "flow.log", env, FLOW_TIMEOUT_S, stage_line)
    print(f"flow: finished in {time.monotonic() - start:.0f} s", flush=True)

    tail = Path(PLATFORM) / DESIGN / "base"
    results = work / "results" / tail
    reports = work / "reports" / tail
    logs = work / "logs" / tail
    odb = results / "6_final.odb"
    for product in (odb, results / "6_final.gds"):
        if not product.is_file():
            raise FlowError(f"the flow left no {product}")

    # Check that every report is there before the timing runs
    drc_report = read_report(reports / "5_route_drc.rpt")
    route_log = read_report(logs / "5_2_route.log")
    read_report(reports / "drt_antennas.log")

    # Time the routed design at each corner alone
    slacks = {}
    counts = {}
    for corner, liberty in CORNERS.items():
        print(f"timing: {corner} corner, {liberty}", flush=True)
        timing_env = dict(env, TIMING_LIBERTY=str(platform_dir / "lib" / liberty),
                          TIMING_ODB=str(odb), TIMING_SDC=str(FLOW_DIR / "constraint.sdc"),
                          TIMING_RCX_RULES=str(platform_dir / "rcx_patterns.rules"),
                          TIMING_SPEF=str(out / f"{corner}.spef"))
        log_path = out / f"timing_{corner}.log"
        run_logged(["openroad", "-no_init", "-exit", str(FLOW_DIR / "corner_timing.tcl")],
                   log_path, timing_env, TIMING_TIMEOUT_S)
        log = read_report(log_path)
        check_constraints(log)
        setup = worst_slack(log, "max")
        hold = worst_slack(log, "min")
        slacks[corner] = worse(setup, hold)
        counts[corner] = violations(drc_report, route_log, log)
        cells, width, height = design_size(log)
        print(f"timing: {corner} setup {setup:.4f} ns, hold {hold:.4f} ns", flush=True)
    if counts["slow"] != counts["fast"]:
        raise FlowError("the two timing runs count different unrouted nets")
    found = counts["slow"]

    print(f"flow: {cells} cells on a {width:.2f} x {height:.2f} um die", flush=True)
    print(f"flow: {found['drc']} DRC, {found['antenna']} antenna, {found['unrouted']} unrouted",
          flush=True)
    print(f"violations = {sum(found.values())}")
    print(f"slack_slow_ns = {slacks['slow']:.4f}")
    print(f"slack_fast_ns = {slacks['fast']:.4f}")
    print(f"cpu_s = {children_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        sys.exit(1)
