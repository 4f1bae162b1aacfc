"""Run-time table of a sign-off run, from made-up run folders."""

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import run_times  # noqa: E402


def run(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


@pytest.fixture
def out(tmp_path):
    spec = tmp_path / "spec"
    run(spec / "startup" / "tt", "run.log", "startup tt\ncpu_s = 240.0\n")
    run(spec / "startup" / "fast_hot", "run.log", "cpu_s = 300.5\n")
    run(spec / "startup" / "tt_sample_1", "run.log", "cpu_s = 200\n")
    run(spec / "startup" / "tt_sample_2", "run.log", "cpu_s = 260\n")
    run(spec / "pnoise" / "tt", "command.log", "pn_1m_dbc = -110\ncpu_s = 480\n")
    faults = tmp_path / "faults"
    run(faults / "doubled" / "run" / "spec" / "envelope" / "tt", "command.log", "cpu_s = 120\n")
    run(faults / "doubled" / "run" / "spec" / "envelope" / "fast_hot", "command.log", "cpu_s = 60\n")
    run(faults / "doubled", "run.log", "nested signoff output\n")
    run(faults / "bessel", "command.log", "1 failed\n")
    (tmp_path / "report.json").write_text(json.dumps({"checks": {"spec": {"seconds": 1500.4}, "faults": {"seconds": 300},
                                                                "lock": {"seconds": 0.1}}}))
    return tmp_path


def test_each_run_keeps_its_own_time(out):
    runs = run_times.bench_runs(out)
    assert runs["startup"] == [("tt", 240.0), ("fast_hot", 300.5), ("tt_sample_1", 200.0), ("tt_sample_2", 260.0)]
    assert runs["pnoise"] == [("tt", 480.0)]


def test_faults_count_only_their_bench_runs(out):
    faults = run_times.fault_runs(out)
    assert faults["doubled"] == [("envelope tt", 120.0), ("envelope fast_hot", 60.0)]
    assert faults["bessel"] == []


def test_table_orders_by_total_and_adds_up(out):
    text = run_times.table(run_times.bench_runs(out), run_times.fault_runs(out),
                           run_times.group_seconds(out / "report.json"), "signoff run x")
    lines = text.splitlines()
    rows = [line for line in lines if line.startswith("| ") and not line.startswith("| Bench")]
    assert rows[0] == "| startup | 4 | 240 (tt), 300 (fast_hot), 200 to 260 (2 samples at tt) | 16.7 |"
    assert rows[1] == "| pnoise | 1 | 480 (tt) | 8.0 |"
    assert rows[2] == "| fault doubled | 2 | 120 (envelope tt), 60 (envelope fast_hot) | 3.0 |"
    assert rows[3] == "| fault bessel | 0 | none, caught by a command | 0.0 |"
    assert rows[4] == "| all | 7 | | 27.7 |"
    assert "spec 1500 s, faults 300 s." in text
    assert "lock" not in text


def test_unequal_benches_in_both_orders(tmp_path):
    # The larger total comes first whichever bench is read first
    for first, second in (("alpha", "beta"), ("beta", "alpha")):
        out = tmp_path / first
        run(out / "spec" / first / "tt", "run.log", "cpu_s = 10\n")
        run(out / "spec" / second / "tt", "run.log", "cpu_s = 20\n")
        text = run_times.table(run_times.bench_runs(out), {}, {}, "x")
        rows = [line for line in text.splitlines() if line.startswith(("| alpha", "| beta"))]
        assert rows[0].startswith(f"| {second} ")


def test_run_without_a_printed_time_fails(out):
    run(out / "spec" / "wake" / "tt", "run.log", "settle_ns = 160\n")
    with pytest.raises(ValueError, match="printed no processor time"):
        run_times.bench_runs(out)


def test_garbled_time_fails(out):
    run(out / "spec" / "wake" / "tt", "run.log", "cpu_s = fast\n")
    with pytest.raises(ValueError, match="printed no processor time"):
        run_times.bench_runs(out)


def test_missing_run_and_report_fail(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        run_times.bench_runs(tmp_path)
    with pytest.raises(ValueError, match="missing"):
        run_times.group_seconds(tmp_path / "report.json")
    (tmp_path / "report.json").write_text("{not json")
    with pytest.raises(ValueError, match="garbled"):
        run_times.group_seconds(tmp_path / "report.json")


def test_readme_is_written_between_its_markers(out, tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"head\n{run_times.BEGIN}\nstale row\n{run_times.END}\ntail\n")
    sys.argv = ["run_times", str(out), "--readme", str(readme), "--run", "signoff run x"]
    run_times.main()
    text = readme.read_text()
    assert text.startswith("head\n") and text.endswith("tail\n") and "stale row" not in text
    assert "| startup | 4 |" in text


def test_table_printed_without_markers(out, capsys):
    sys.argv = ["run_times", str(out), "--readme", "-", "--run", "this run"]
    run_times.main()
    printed = capsys.readouterr().out
    assert "| startup | 4 |" in printed
    assert run_times.BEGIN not in printed and run_times.END not in printed
