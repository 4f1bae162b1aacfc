"""Tests of the tank wiring capacitance."""

import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "wiring.py"
sys.path.insert(0, str(SCRIPT.parent))
import wiring  # noqa: E402

CORE = """* extracted
.subckt osc_core vdd vss coil_g coil_d
Cw0 coil_d coil_g 4e-15
Cw1 coil_g vss 20f
Cw2 coil_d vss 0.06p
+
Cw3 vdd vss 1e-12
X0 coil_g vss cap_cmim w=25.77u l=25.77u
.ends
.subckt other coil_g coil_d
C9 coil_g coil_d 1p
.ends
"""


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def figures(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines() if "=" in line)}


def test_sums_each_tank_node(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(CORE)
    totals = wiring.wiring(path)
    assert totals["coil_g"] == pytest.approx(24.0)
    assert totals["coil_d"] == pytest.approx(64.0)
    assert totals["vdd"] == pytest.approx(1000.0)


@pytest.mark.parametrize("heavier", ["coil_d", "coil_g"])
def test_worst_node_either_way(tmp_path, heavier):
    lighter = "coil_g" if heavier == "coil_d" else "coil_d"
    path = tmp_path / "core.spice"
    path.write_text(f".subckt osc_core {heavier} {lighter} vss\n"
                    f"C1 {heavier} vss 90f\nC2 {lighter} vss 30f\nC3 {heavier} {lighter} 5f\n.ends\n")
    result = run(path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values[f"{heavier}_ff"] == pytest.approx(95.0)
    assert values[f"{lighter}_ff"] == pytest.approx(35.0)
    assert values["tank_ff"] == pytest.approx(95.0)


def test_missing_file(tmp_path):
    assert run(tmp_path / "none.spice").returncode != 0


def test_garbled_file(tmp_path):
    path = tmp_path / "core.spice"
    path.write_bytes(b"\x00\x01 not a netlist\n")
    assert run(path).returncode != 0


def test_unreadable_value(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(".subckt osc_core coil_g coil_d vss\nC1 coil_g vss lots\nC2 coil_d vss 1f\n.ends\n")
    assert run(path).returncode != 0


def test_tank_node_without_capacitor(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(".subckt osc_core coil_g coil_d vss\nC1 coil_g vss 10f\n.ends\n")
    assert run(path).returncode != 0
