"""Tests of the model bench's reading of the top level's tank capacitors."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model  # noqa: E402

TOP = """* top level
.subckt bucosc vdd vss coil_g coil_d iref en pd clk ready
xcore vdd vss coil_g coil_d vctl vref vbn vbnota vbp vcasc vcascon osc_core
xc3 coil_g coil_d cap_cmim w=18.2u l=18.2u
xc1top coil_g vss cap_cmim w=25.77u l=25.77u
xc2top coil_d vss cap_cmim w=25.77u l=25.77u
.ends bucosc
"""


def test_tank_lines_map_each_capacitor_to_the_bench_nodes(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text(TOP)
    assert model.tank_lines(path) == [
        "xc3 gate drain cap_cmim w=18.2u l=18.2u",
        "xc1top gate 0 cap_cmim w=25.77u l=25.77u",
        "xc2top drain 0 cap_cmim w=25.77u l=25.77u",
    ]


def test_tank_lines_of_the_product_hold_c3():
    lines = model.tank_lines()
    assert any(line.startswith("xc3 gate drain cap_cmim") for line in lines)


def test_capacitor_off_the_tank_fails(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text(TOP.replace("xc2top coil_d vss", "xc2top coil_d vdd"))
    with pytest.raises(model.BenchError, match="xc2top is not on the tank"):
        model.tank_lines(path)


def test_top_level_without_c3_fails(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text(TOP.replace("xc3 coil_g coil_d", "xc9 coil_g coil_d"))
    with pytest.raises(model.BenchError, match="no xc3"):
        model.tank_lines(path)


def test_missing_top_level_fails(tmp_path):
    with pytest.raises(model.BenchError, match="No such file"):
        model.tank_lines(tmp_path / "absent.spice")
