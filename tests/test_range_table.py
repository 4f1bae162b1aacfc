"""Operating-range table from made-up run folders of make range."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))
import range_table  # noqa: E402
from range_table import Case  # noqa: E402

POST = (CASES / "range_post.log").read_text()
SWEEP = CASES / "range_qsweep.csv"


def post(settle=None, drop=None):
    # The known start-up figures, with one settling changed or one figure left out
    text = POST
    if settle is not None:
        text = re.sub(r"^settle_ns = .*$", f"settle_ns = {settle}", text, flags=re.M)
    if drop:
        text = re.sub(rf"^{drop} = .*\n", "", text, flags=re.M)
    return text


def put(top, case, text):
    folder = range_table.run_folder(top, case)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "post.log").write_text(text)
    return folder


def every_case(top):
    # Each start-up case, and wake and restart at both iref ends, all with the known figures
    for corner in range_table.CORNERS:
        for q in range_table.QS:
            for iref in range_table.IREFS:
                for bench in (range_table.STARTUP[q], *range_table.AFTER_RUN):
                    put(top, Case(bench, corner, q, iref), POST)
    return top


def write(top, *extra, model=(SWEEP,)):
    # Run the writer as make range does, and return its exit status, output and table
    out = top / "range.rst"
    done = subprocess.run([sys.executable, str(ROOT / "doc" / "range_table.py"), "table", str(top),
                           "--model", *map(str, model), "--out", str(out), "--run", "make range on test",
                           "--date", "2026-01-01", *extra], capture_output=True, text=True, cwd=ROOT)
    return done.returncode, done.stdout + done.stderr, out.read_text() if out.is_file() else ""


def row_of(text, *first):
    # The cells of the first table row whose leading cells are first
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line == f"   * - {first[0]}" and all(lines[index + offset] == f"     - {cell}"
                                                  for offset, cell in enumerate(first[1:], 1)):
            cells = [first[0]]
            for follow in lines[index + 1:]:
                if not follow.startswith("     -"):
                    break
                cells.append(follow[len("     -"):].strip())
            return cells
    raise AssertionError(f"no row {first}")


def test_known_case_appears_exactly(tmp_path):
    status, output, text = write(every_case(tmp_path))
    assert status == 0, output
    assert row_of(text, "startup_q15", "tt", "15", "12 uA") == [
        "startup_q15", "tt", "15", "12 uA", "116.4", "197.2, over the aim of 180", "48", "0.577"]
    assert row_of(text, "tt", "15", "12 uA") == [
        "tt", "15", "12 uA", "116.4", "117.0", "+0.5", "197.2", "150.0", "**-24.0**"]
    assert row_of(text, "slow_cold", "6", "12 uA") == [
        "slow_cold", "6", "12 uA", "116.4", "56.9", "**-51.1**", "197.2", "260.0", "**+31.8**"]
    assert text.startswith(range_table.BEGIN) and text.rstrip().endswith(range_table.END)
    assert "Generated from the run folders of ``make range on test`` on 2026-01-01." in text
    assert "failed" not in text


def test_table_goes_between_the_markers(tmp_path):
    notes = tmp_path / "notes.rst"
    notes.write_text(f"Notes\n=====\n\n{range_table.BEGIN}\n\nearlier table\n\n{range_table.END}\n\nAfter.\n")
    status, output, _ = write(every_case(tmp_path / "runs"), "--notes", str(notes))
    assert status == 0, output
    text = notes.read_text()
    assert "earlier table" not in text and text.endswith("\nAfter.\n")
    assert text.count(range_table.BEGIN) == 1
    assert "   * - startup_q6" in text


@pytest.mark.parametrize("longer", ["8u", "12u"])
def test_worse_iref_is_the_longer_settling(tmp_path, longer):
    every_case(tmp_path)
    for q in range_table.QS:
        for iref in range_table.IREFS:
            put(tmp_path, Case(range_table.STARTUP[q], "slow_cold", q, iref), post(settle=150))
    put(tmp_path, Case("startup_q6", "slow_cold", 6, longer), post(settle=271.4))
    assert range_table.worse_irefs(tmp_path, "slow_cold") == [longer]
    runs = [case for case in range_table.cases(tmp_path) if case.corner == "slow_cold" and case.bench == "wake"]
    assert {case.iref for case in runs} == {longer}


@pytest.mark.parametrize("failed", ["8u", "12u"])
def test_a_start_without_figures_is_the_worse_end(tmp_path, failed):
    every_case(tmp_path)
    put(tmp_path, Case("startup_q15", "tt", 15, failed), (CASES / "range_post_no_start.log").read_text())
    assert range_table.worse_irefs(tmp_path, "tt") == [failed]


def test_a_tie_runs_both_ends(tmp_path):
    assert range_table.worse_irefs(every_case(tmp_path), "fast_hot") == ["8u", "12u"]
    assert range_table.worse_irefs(tmp_path / "none", "fast_hot") == ["8u", "12u"]


def test_worse_iref_command_prints_the_end(tmp_path):
    every_case(tmp_path)
    put(tmp_path, Case("startup_q15", "fast_hot", 15, "12u"), post(settle=230.0))
    done = subprocess.run([sys.executable, str(ROOT / "doc" / "range_table.py"), "worse-iref", str(tmp_path),
                           "fast_hot"], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0
    assert done.stdout == "12u\n"


def test_missing_run_folder_fails(tmp_path):
    every_case(tmp_path)
    shutil.rmtree(range_table.run_folder(tmp_path, Case("restart", "fast_hot", 6, "8u")))
    status, output, text = write(tmp_path)
    assert status != 0
    assert "failed: restart fast_hot Q 6 iref 8u:" in output and "is missing" in output
    assert row_of(text, "restart", "fast_hot", "6", "8 uA")[4] == "**failed to run**"


def test_missing_figure_fails(tmp_path):
    every_case(tmp_path)
    put(tmp_path, Case("wake", "tt", 15, "12u"), post(drop="idd_ma"))
    status, output, text = write(tmp_path)
    assert status != 0
    assert "prints no idd_ma" in output
    assert row_of(text, "wake", "tt", "15", "12 uA")[4:] == ["**failed to run**", "", "", ""]


def test_failed_start_fails_with_its_reason(tmp_path):
    every_case(tmp_path)
    put(tmp_path, Case("startup_q6", "slow_cold", 6, "8u"), (CASES / "range_post_no_start.log").read_text())
    status, output, text = write(tmp_path)
    assert status != 0
    assert "fewer than two whole periods" in output and "fewer than two whole periods" in text
    assert row_of(text, "slow_cold", "6", "8 uA")[3:] == ["", "82.2", "", "", "170.0", ""]


def test_garbled_figures_fail(tmp_path):
    every_case(tmp_path)
    put(tmp_path, Case("startup_q15", "tt", 15, "12u"), (CASES / "range_post_garbled.log").read_text())
    status, output, _ = write(tmp_path)
    assert status != 0
    assert "cannot read 'amp_mv = fast'" in output


def test_run_without_post_log_fails(tmp_path):
    every_case(tmp_path)
    folder = range_table.run_folder(tmp_path, Case("wake", "fast_hot", 6, "8u"))
    (folder / "post.log").unlink()
    status, output, _ = write(tmp_path)
    assert status != 0
    assert "holds no post.log" in output


@pytest.mark.parametrize("sweep, words", [
    ("range_qsweep_garbled.csv", "is garbled at line 5"),
    ("range_qsweep_amplitude_only.csv", "lacks the columns"),
    ("absent.csv", "is missing; run make qsweep"),
])
def test_unreadable_model_sweep_fails(tmp_path, sweep, words):
    status, output, text = write(every_case(tmp_path), model=(CASES / sweep,))
    assert status != 0
    assert words in output
    assert "**no figure**" in text


def test_model_without_a_case_fails(tmp_path):
    lines = SWEEP.read_text().splitlines()
    sweep = tmp_path / "qsweep.csv"
    sweep.write_text("\n".join(line for line in lines if not line.startswith("fast_hot,8,15,")) + "\n")
    status, output, _ = write(every_case(tmp_path / "runs"), model=(sweep,))
    assert status != 0
    assert "the model sweep holds no fast_hot Q 15 iref 8u" in output


@pytest.mark.parametrize("value, cell", [
    (131.2, "**131.2, misses 70 to 130**"),
    (69.0, "**69.0, misses 70 to 130**"),
    (127.0, "127.0, outside the aim of 75 to 125"),
    (72.2, "72.2, outside the aim of 75 to 125"),
    (100.0, "100.0"),
])
def test_amplitude_against_limits_and_aim(value, cell):
    limits = range_table.read_limits(ROOT / "signoff" / "bucosc.limits.toml")
    assert range_table.amplitude_cell(value, limits) == cell


@pytest.mark.parametrize("value, settled, cell", [
    (271.4, 1, "**271.4, misses 200**"),
    (187.0, 1, "187.0, over the aim of 180"),
    (180.0, 1, "180.0"),
    (460.0, 0, "**460.0, not settled at the end of the run**"),
])
def test_settling_against_limit_and_aim(value, settled, cell):
    limits = range_table.read_limits(ROOT / "signoff" / "bucosc.limits.toml")
    assert range_table.settle_cell(value, settled, limits) == cell


def test_limits_without_rows_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "freq"\nmin = 0.85\n')
    with pytest.raises(range_table.RangeError, match="no amp and settle limits"):
        range_table.read_limits(limits)
