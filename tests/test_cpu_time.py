"""Processor time of the ngspice run above a process, from a made-up /proc."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import cpu_time  # noqa: E402


def process(proc, pid, name, parent, user, system):
    # One /proc/PID/stat line: pid (comm) state ppid, eight more fields, then utime and stime
    folder = proc / str(pid)
    folder.mkdir(parents=True)
    fields = ["S", str(parent)] + ["0"] * 9 + [str(user), str(system)] + ["0"] * 8
    (folder / "stat").write_text(f"{pid} ({name}) {' '.join(fields)}\n")


@pytest.fixture
def proc(tmp_path):
    process(tmp_path, 10, "ngspice", 1, 250, 50)
    process(tmp_path, 20, "sh", 10, 1, 1)
    process(tmp_path, 30, "python3 (x)", 20, 3, 0)
    return tmp_path


def test_user_and_system_time_of_the_nearest_ngspice(proc):
    assert cpu_time.ancestor_seconds("ngspice", pid=30, proc=proc, ticks=100) == pytest.approx(3.0)


def test_starts_from_the_given_process(proc):
    assert cpu_time.ancestor_seconds("sh", pid=30, proc=proc, ticks=100) == pytest.approx(0.02)
    assert cpu_time.ancestor_seconds("python3 (x)", pid=30, proc=proc, ticks=100) == pytest.approx(0.03)


def test_no_ngspice_above_fails(proc):
    process(proc, 40, "bash", 1, 5, 5)
    with pytest.raises(LookupError, match="no ngspice"):
        cpu_time.ancestor_seconds("ngspice", pid=40, proc=proc, ticks=100)


def test_garbled_stat_fails(proc):
    (proc / "20" / "stat").write_text("20 (sh) S\n")
    with pytest.raises((ValueError, IndexError)):
        cpu_time.ancestor_seconds("ngspice", pid=30, proc=proc, ticks=100)


def test_missing_process_fails(proc):
    with pytest.raises(OSError):
        cpu_time.ancestor_seconds("ngspice", pid=99, proc=proc, ticks=100)


def test_children_time_grows_with_a_finished_child():
    import subprocess
    before = cpu_time.children_seconds()
    subprocess.run([sys.executable, "-c", "sum(range(3_000_000))"], check=True)
    assert cpu_time.children_seconds() > before
