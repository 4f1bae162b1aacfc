#!/usr/bin/env python3
"""osc_ctrl testbench and reset test in Icarus."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "rtl"))
sys.path.insert(0, str(ROOT / "benches"))
import synthesis  # noqa: E402
from cpu_time import children_seconds  # noqa: E402

RTL = ROOT / "rtl" / "osc_ctrl.sv"
BENCH_FOLDER = ROOT / "tests" / "logic"
TESTBENCH = [BENCH_FOLDER / "osc_clock.sv", BENCH_FOLDER / "osc_ctrl_tb.sv"]
RESET_TEST = [BENCH_FOLDER / "osc_ctrl_reset_tb.sv"]

CELL_MODELS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"

# Clock of each testbench run: name, MHz, start-up delay in ns, runt pulses, seed
RUNS = (
    ("low", 850, 70, 3, 11),
    ("typical", 955, 40, 3, 12),
    ("high", 1150, 20, 3, 13),
)

SUMMARIES = {
    "failures": (re.compile(r"summary: (\d+) failures, (\d+) checks"), "FAIL "),
    "unknown outputs": (re.compile(r"summary: (\d+) unknown outputs, (\d+) samples"), "UNKNOWN "),
}

# The kit's cell models use ifnone paths that Icarus does not support, and it ignores them.
HARMLESS = re.compile(r"sorry: ifnone with an edge-sensitive path is not supported\.$")

SHOWN_LINES = 20


class LogError(Exception):
    pass


def read_summary(text, tally):
    """Return (count, checks) from a testbench log whose tally is 'failures' or 'unknown outputs'."""
    if tally not in SUMMARIES:
        raise ValueError(f"unknown tally {tally!r}")
    pattern, marker = SUMMARIES[tally]
    lines = text.splitlines()

    # Take exactly one well-formed summary line
    summaries = [line.strip() for line in lines if "summary:" in line]
    if not summaries:
        raise LogError("the log has no summary line")
    if len(summaries) > 1:
        raise LogError(f"the log has {len(summaries)} summary lines")
    match = pattern.fullmatch(summaries[0])
    if not match:
        raise LogError(f"garbled summary line {summaries[0]!r}")
    count, checks = int(match.group(1)), int(match.group(2))
    if checks == 0:
        raise LogError("the run checked nothing")

    # Match the count against the listed failures
    listed = sum(1 for line in lines if line.startswith(marker))
    if listed != count:
        raise LogError(f"the summary counts {count} {tally} but the log lists {listed}")
    return count, checks


UNCLEARED = re.compile(r"uncleared: (\d+) outputs never cleared")


def read_uncleared(text):
    """Return the reset log's count of outputs whose inputs never cleared osc_ctrl."""
    lines = text.splitlines()
    tallies = [line.strip() for line in lines if line.strip().startswith("uncleared:")]
    if len(tallies) != 1:
        raise LogError(f"the log has {len(tallies)} uncleared lines, not one")
    match = UNCLEARED.fullmatch(tallies[0])
    if not match:
        raise LogError(f"garbled uncleared line {tallies[0]!r}")
    count = int(match.group(1))
    listed = sum(1 for line in lines if line.startswith("UNCLEARED "))
    if listed != count:
        raise LogError(f"the log counts {count} uncleared outputs but lists {listed}")
    return count


def fail(message):
    raise SystemExit(f"logic: {message}")


def run_folder(argument):
    folder = argument or os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("give a run folder with --out (for example build/logic) or run under signoff, which sets SIGNOFF_DIR")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def kit_files():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("PDK_ROOT is not set")
    models = Path(pdk_root) / CELL_MODELS
    files = {
        "cells": models / "sg13g2_stdcell.v",
        "primitives": models / "sg13g2_udp.v",
        "liberty": Path(pdk_root) / synthesis.LIBERTY,
    }
    for path in files.values():
        if not path.is_file():
            fail(f"{path} is missing")
    return files


def check_tools():
    for tool in ("iverilog", "vvp", "yosys"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not installed")


def compile_bench(folder, name, top, sources, kit):
    image = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image)]
    command += [str(path) for path in sources] + [str(kit["cells"]), str(kit["primitives"])]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    messages = [line for line in (result.stdout + result.stderr).splitlines() if line.strip()]
    (folder / f"{name}_compile.log").write_text("\n".join(messages) + "\n")

    # Fail on anything but the cell models' known ifnone lines
    unexpected = [line for line in messages if not HARMLESS.search(line)]
    if result.returncode != 0 or unexpected or not image.is_file():
        sys.stdout.write("\n".join(unexpected[:SHOWN_LINES]) + "\n")
        fail(f"Icarus could not compile {name} (exit {result.returncode})")
    print(f"logic: compiled {name}, {len(messages)} ifnone warnings from the cell models", flush=True)
    return image


def simulate(folder, name, image, arguments, tally):
    log = folder / f"{name}.log"
    result = subprocess.run(["vvp", "-n", str(image)] + arguments, cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stdout.write(result.stdout[-2000:] + result.stderr[-2000:])
        fail(f"the {name} run failed (exit {result.returncode}), see {log}")
    try:
        count, checks = read_summary(result.stdout, tally)
    except LogError as error:
        fail(f"{name}: {error}, see {log}")

    # Show the first failures of the run
    _, marker = SUMMARIES[tally]
    listed = [line for line in result.stdout.splitlines() if line.startswith((marker, "UNCLEARED "))]
    for line in listed[:SHOWN_LINES]:
        print(f"  {line}")
    if len(listed) > SHOWN_LINES:
        print(f"  and {len(listed) - SHOWN_LINES} more in {log}")
    return count, checks


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder when not run by signoff")
    args = parser.parse_args(argv)
    folder = run_folder(args.out)
    check_tools()
    kit = kit_files()
    for path in [RTL] + TESTBENCH + RESET_TEST:
        if not path.is_file():
            fail(f"{path} is missing")

    try:
        netlist = synthesis.synthesise(folder, kit["liberty"])
    except synthesis.SynthesisError as error:
        fail(str(error))
    failures = 0
    unknown_outputs = 0
    uncleared = 0
    # Icarus ignores the cells' specify blocks, so the netlist runs with zero delay and no timing checks.
    for design, source in (("rtl", RTL), ("gates", netlist)):
        # Run the testbench at each clock
        image = compile_bench(folder, f"{design}_tb", "osc_ctrl_tb", TESTBENCH + [source], kit)
        for clock, megahertz, startup_ns, runts, seed in RUNS:
            arguments = [f"+freq_mhz={megahertz}", f"+startup_ns={startup_ns}", f"+runts={runts}", f"+seed={seed}"]
            count, checks = simulate(folder, f"{design}_tb_{clock}", image, arguments, "failures")
            print(f"logic: {design} testbench at {megahertz} MHz, {count} failures in {checks} checks", flush=True)
            failures += count

        # Run the reset test
        image = compile_bench(folder, f"{design}_reset", "osc_ctrl_reset_tb", RESET_TEST + [source], kit)
        count, samples = simulate(folder, f"{design}_reset", image, [], "unknown outputs")
        try:
            never = read_uncleared((folder / f"{design}_reset.log").read_text())
        except LogError as error:
            fail(f"{design}_reset: {error}")
        print(f"logic: {design} reset test, {count} unknown outputs in {samples} samples after a clear, "
              f"{never} outputs unknown where the inputs never clear it", flush=True)
        unknown_outputs += count
        uncleared += never

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")

    # Outputs that no clear reaches are a listed miss: osc_ctrl has no reset of its own, and in the
    # IP its en is the bias block's run, which the power-on clear holds low from power-up until vdd is
    # valid, whatever the en and pd pins do (rows powerup_*).
    print(f"unknown_outputs_uncleared = {uncleared}")
    print(f"cpu_s = {children_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
