"""Tests of the logic bench's reading of Icarus logs."""

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import logic  # noqa: E402

BANNER = "osc_ctrl_tb: 1150 MHz, 20.0 ns start-up, 3 runts, seed 13\n"
FINISH = "osc_ctrl_tb.sv:190: $finish called at 24079660 (1ps)\n"


def failure(time_ns, edges=128):
    return f"FAIL {time_ns:.3f} ns: ready rose after {edges} clock edges, fewer than 256\n"


def unknown(en, pd, clock):
    return f"UNKNOWN ready with en {en}, pd {pd}, clk {clock}: 4000 of 4000 samples, first at 0.050 ns\n"


def test_clean_log():
    text = BANNER + "summary: 0 failures, 3539 checks\n" + FINISH
    assert logic.read_summary(text, "failures") == (0, 3539)


def test_two_failures_are_not_read_as_one():
    text = BANNER + failure(172.23) + failure(450.708) + "summary: 2 failures, 7540 checks\n" + FINISH
    assert logic.read_summary(text, "failures") == (2, 7540)


def test_twelve_failures():
    text = BANNER + "".join(failure(100.0 * i) for i in range(12)) + "summary: 12 failures, 900 checks\n"
    assert logic.read_summary(text, "failures") == (12, 900)


def test_count_short_of_listed_failures_fails():
    text = BANNER + failure(172.23) + failure(450.708) + "summary: 1 failures, 7540 checks\n"
    with pytest.raises(logic.LogError, match="counts 1 failures but the log lists 2"):
        logic.read_summary(text, "failures")


def test_reset_log():
    text = unknown(1, 0, "low") + unknown(1, 0, "high") + unknown(1, 0, "toggling")
    text += "summary: 3 unknown outputs, 48000 samples\n"
    assert logic.read_summary(text, "unknown outputs") == (3, 48000)


def test_tallies_are_not_swapped():
    # A testbench log with failures and a reset log without, then the other way round
    bench = BANNER + failure(172.23) + failure(450.708) + "summary: 2 failures, 7540 checks\n"
    reset = "summary: 0 unknown outputs, 48000 samples\n"
    assert logic.read_summary(bench, "failures")[0] == 2
    assert logic.read_summary(reset, "unknown outputs")[0] == 0
    bench = BANNER + "summary: 0 failures, 7540 checks\n"
    reset = unknown(1, 0, "low") + unknown(0, 0, "toggling") + "summary: 2 unknown outputs, 48000 samples\n"
    assert logic.read_summary(bench, "failures")[0] == 0
    assert logic.read_summary(reset, "unknown outputs")[0] == 2
    with pytest.raises(logic.LogError, match="garbled"):
        logic.read_summary(reset, "failures")


def test_failures_after_the_summary_are_counted():
    text = BANNER + failure(172.23) + "summary: 1 failures, 7540 checks\n" + failure(999.0)
    with pytest.raises(logic.LogError, match="lists 2"):
        logic.read_summary(text, "failures")


@pytest.mark.parametrize("line", [
    "summary: two failures, 3539 checks",
    "summary: 2 failures",
    "summary: 2 failures, 3539 checks, 1 warning",
    "summary: -2 failures, 3539 checks",
    "summary: 2 failure, 3539 checks",
])
def test_garbled_summary_fails(line):
    with pytest.raises(logic.LogError, match="garbled"):
        logic.read_summary(BANNER + line + "\n", "failures")


def test_missing_summary_fails():
    with pytest.raises(logic.LogError, match="no summary"):
        logic.read_summary(BANNER + failure(172.23) + FINISH, "failures")
    with pytest.raises(logic.LogError, match="no summary"):
        logic.read_summary("", "failures")


def test_two_summaries_fail():
    text = BANNER + "summary: 0 failures, 10 checks\n" + "summary: 0 failures, 10 checks\n"
    with pytest.raises(logic.LogError, match="2 summary lines"):
        logic.read_summary(text, "failures")


def test_run_without_checks_fails():
    with pytest.raises(logic.LogError, match="checked nothing"):
        logic.read_summary("summary: 0 failures, 0 checks\n", "failures")


def test_unknown_tally_fails():
    with pytest.raises(ValueError):
        logic.read_summary("summary: 0 failures, 10 checks\n", "warnings")


def test_run_folder_is_required(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="run folder"):
        logic.run_folder(None)


def compile_module(folder, body):
    source = folder / "probe.sv"
    source.write_text(f"module probe;\n    initial begin\n{body}\n    end\nendmodule\n")
    image = folder / "probe.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(source)], check=True)
    return image


def test_simulation_without_summary_fails(tmp_path):
    image = compile_module(tmp_path, '        $display("osc_ctrl_tb: 1000 MHz");\n        $finish;')
    with pytest.raises(SystemExit, match="no summary"):
        logic.simulate(tmp_path, "probe", image, [], "failures")


def test_fatal_simulation_fails(tmp_path):
    image = compile_module(tmp_path, '        $display("summary: 0 failures, 10 checks");\n        $fatal(1);')
    with pytest.raises(SystemExit, match="exit 1"):
        logic.simulate(tmp_path, "probe", image, [], "failures")


def test_simulation_summary_is_read(tmp_path):
    body = '        $display("FAIL 1.000 ns: ready is x");\n        $display("summary: 1 failures, 10 checks");\n        $finish;'
    image = compile_module(tmp_path, body)
    assert logic.simulate(tmp_path, "probe", image, [], "failures") == (1, 10)


def uncleared(clock):
    return f"UNCLEARED ready with en 1, pd 0, clk {clock}, no clear pulse: 4000 of 4000 samples, first at 0.050 ns\n"


def test_uncleared_outputs_are_read_apart():
    text = uncleared("low") + uncleared("high") + "summary: 0 unknown outputs, 127200 samples\n"
    text += "uncleared: 2 outputs never cleared\n"
    assert logic.read_summary(text, "unknown outputs") == (0, 127200)
    assert logic.read_uncleared(text) == 2


def test_unknown_and_uncleared_in_both_orders():
    text = unknown(0, 1, "low") + uncleared("low") + uncleared("high") + uncleared("toggling")
    text += "summary: 1 unknown outputs, 100 samples\nuncleared: 3 outputs never cleared\n"
    assert logic.read_summary(text, "unknown outputs")[0] == 1
    assert logic.read_uncleared(text) == 3
    text = unknown(0, 1, "low") + unknown(0, 0, "high") + uncleared("low")
    text += "summary: 2 unknown outputs, 100 samples\nuncleared: 1 outputs never cleared\n"
    assert logic.read_summary(text, "unknown outputs")[0] == 2
    assert logic.read_uncleared(text) == 1


@pytest.mark.parametrize("tail", [
    "",
    "uncleared: two outputs never cleared\n",
    "uncleared: 1 outputs never cleared\n",
    "uncleared: 2 outputs never cleared\nuncleared: 2 outputs never cleared\n",
])
def test_missing_garbled_or_miscounted_uncleared_line_fails(tail):
    text = uncleared("low") + uncleared("high") + "summary: 0 unknown outputs, 100 samples\n" + tail
    with pytest.raises(logic.LogError):
        logic.read_uncleared(text)
