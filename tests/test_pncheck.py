"""Tests of the seeded noise check's sizing and verdict."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pncheck  # noqa: E402


def test_noise_samples_give_the_density(tmp_path):
    # Joined by straight lines, samples of sigma every dt carry 2 sigma^2 dt sinc^4(f dt)
    pncheck.write_noise(tmp_path / "noise.txt", 1.5e-21, 4e-6, seed=3)
    table = np.loadtxt(tmp_path / "noise.txt")
    assert np.allclose(np.diff(table[:, 0]), pncheck.SPACING, rtol=1e-4)
    assert table[-1, 0] >= 4e-6
    density = 2 * table[:, 1].var() * pncheck.SPACING * np.sinc(1e9 * pncheck.SPACING) ** 4
    assert density == pytest.approx(1.5e-21, rel=0.02)


def test_noise_is_seeded(tmp_path):
    pncheck.write_noise(tmp_path / "first.txt", 1e-21, 1e-6, seed=3)
    pncheck.write_noise(tmp_path / "second.txt", 1e-21, 1e-6, seed=3)
    pncheck.write_noise(tmp_path / "other.txt", 1e-21, 1e-6, seed=4)
    assert (tmp_path / "first.txt").read_text() == (tmp_path / "second.txt").read_text()
    assert (tmp_path / "first.txt").read_text() != (tmp_path / "other.txt").read_text()


def test_coil_noise_known_value():
    # 10.8 ohm / (2 pi x 1 GHz x 17.26 nH)^2 = 0.918 mS, and 4kT at 300.15 K is 1.658e-20 J
    assert pncheck.coil_noise(1e9) == pytest.approx(1.522e-23, rel=1e-3)


def test_estimate_follows_the_weight():
    across = pncheck.estimate(1.5e-21, 1.0, 1e9, 2.8e-3)
    assert pncheck.estimate(1.5e-21, 0.25, 1e9, 2.8e-3) - across == pytest.approx(-6.02, abs=0.01)
    assert pncheck.estimate(1.5e-21, 1.0, 1e9, 5.6e-3) - across == pytest.approx(-6.02, abs=0.01)


def test_misses_in_both_directions():
    rows = [("across", -102.0, -103.1), ("gate", -107.0, -105.9), ("drain", -108.0, -108.9), ("reference", -103.4, -103.5)]
    assert pncheck.misses(rows) == ["across", "gate"]
    assert pncheck.misses(list(reversed(rows))) == ["gate", "across"]


def test_failed_cases_are_misses():
    rows = [("across", math.nan, -103.0), ("gate", -107.0, math.nan), ("drain", -108.0, -108.5)]
    assert pncheck.misses(rows) == ["across", "gate"]


def test_compare_prints_every_case(capsys):
    # Feed the seed 1 figures of the Pierce and a failed reference
    results = {
        "across": {"f0": 975.78e6, "measured": -102.54, "coil_amp": 2.8195e-3},
        "gate": {"f0": 975.78e6, "measured": -107.01, "coil_amp": 2.8195e-3},
        "drain": {"f0": 975.78e6, "measured": -108.82, "coil_amp": 2.8195e-3},
        "reference": "ngspice failed in reference: exit 1",
    }
    shares = {"across": 1.0, "gate": 0.3599, "drain": 0.2239, "reference": 1.0}
    rows = pncheck.compare(results, shares, dict(shares), 1.522e-21)
    printed = capsys.readouterr().out
    assert [row[0] for row in rows] == ["across", "gate", "drain", "reference"]
    assert rows[0][2] == pytest.approx(-103.41, abs=0.02)
    assert rows[1][2] - rows[0][2] == pytest.approx(10 * math.log10(0.3599), abs=1e-6)
    assert "reference  failed" in printed
    assert "-0.03" in printed.splitlines()[2] and "+0.22" in printed.splitlines()[3]
    assert pncheck.misses(rows) == ["drain", "reference"]


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pncheck.CaseError):
        pncheck.run_deck(tmp_path, "empty", "* empty\n.end\n")


def test_simulator_error_fails(tmp_path):
    # A deck whose element names an unknown model must not pass for a run
    with pytest.raises(pncheck.CaseError):
        pncheck.run_deck(tmp_path, "broken", "* broken\nx1 a 0 nokit_cell\n.control\nset num_threads=1\nop\n.endc\n.end\n")
