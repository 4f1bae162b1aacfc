"""Tests of the README results table."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import results_table  # noqa: E402


def write(path, text):
    path.write_text(text)
    return path


def test_table_groups_corners(tmp_path):
    values = write(tmp_path / "values.csv", "row,where,value,unit,netlist\nfreq,tt,0.93,GHz,schematic\nfreq,fast_hot,0.97,GHz,schematic\n")
    text = results_table.table(results_table.read_values(values), "signoff run x", "2026-01-01")
    assert "| freq | 0.93 (tt), 0.97 (fast_hot) | GHz | schematic |" in text
    assert text.startswith(results_table.BEGIN)


def test_samples_become_a_range(tmp_path):
    text = "row,where,value,unit,netlist\n" + "".join(
        f"duty,tt sample {n},{value},%,schematic\n" for n, value in ((1, 50.8), (2, 49.3), (3, 50.1)))
    values = write(tmp_path / "values.csv", text)
    table = results_table.table(results_table.read_values(values), "signoff run x", "2026-01-01")
    assert "| duty | 49.3 to 50.8 (3 mismatch samples at tt) | % | schematic |" in table


def test_missing_values(tmp_path):
    with pytest.raises(ValueError):
        results_table.read_values(tmp_path / "absent.csv")


def test_garbled_values(tmp_path):
    values = write(tmp_path / "values.csv", "row,where,value,unit,netlist\nfreq,tt,abc,GHz,schematic\n")
    with pytest.raises(ValueError):
        results_table.read_values(values)


def test_wrong_columns(tmp_path):
    values = write(tmp_path / "values.csv", "name,value\nfreq,1\n")
    with pytest.raises(ValueError):
        results_table.read_values(values)
