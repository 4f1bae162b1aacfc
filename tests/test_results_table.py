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


def test_datasheet_names_the_source_of_each_row(tmp_path):
    values = write(tmp_path / "values.csv", "row,where,value,unit,netlist\n"
                   "model_q6,tt,88.5,mV,schematic\namp,tt,106,mV,schematic\namp,fast_hot,122,mV,schematic\n"
                   "logic_bench,tt,0,failures,schematic\n")
    benches = {"model_q6": "model", "amp": "startup", "logic_bench": "logic"}
    text = results_table.datasheet_table(results_table.read_values(values), benches, "signoff run x", "2026-01-01")
    lines = text.splitlines()
    model = lines.index("   * - model_q6")
    assert lines[model + 3] == f"     - {results_table.SOURCES['model']}"
    amp = lines.index("   * - amp")
    assert lines[amp + 1] == "     - 106 (tt), 122 (fast_hot)"
    assert lines[amp + 3] == f"     - {results_table.EXTRACTED}"
    logic = lines.index("   * - logic_bench")
    assert lines[logic + 3] == f"     - {results_table.SOURCES['logic']}"


def test_datasheet_refuses_a_row_without_a_bench(tmp_path):
    values = write(tmp_path / "values.csv", "row,where,value,unit,netlist\nfreq,tt,0.95,GHz,schematic\n")
    with pytest.raises(ValueError, match="not in the configuration"):
        results_table.datasheet_table(results_table.read_values(values), {"amp": "startup"}, "x", "2026-01-01")


def test_row_benches_follow_the_include(tmp_path):
    write(tmp_path / "limits.toml", '[[spec]]\nname = "freq"\nfigure = "startup.f_ghz"\nmax = 1.15\n')
    config = write(tmp_path / "config.toml", f'include = "{tmp_path / "limits.toml"}"\n'
                   '[[spec]]\nname = "model_q6"\nfigure = "model.amp_q6_mv"\nmin = 70\n')
    assert results_table.row_benches(config) == {"model_q6": "model", "freq": "startup"}


def test_row_benches_of_a_missing_or_garbled_configuration_fail(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        results_table.row_benches(tmp_path / "absent.toml")
    config = write(tmp_path / "config.toml", '[[spec]]\nname = "freq"\nfigure = "f_ghz"\n')
    with pytest.raises(ValueError, match="BENCH.NAME"):
        results_table.row_benches(config)
