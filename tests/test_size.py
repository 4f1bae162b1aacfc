"""Tests of the sizing script against the specification's figures."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "design"))
import size  # noqa: E402


def test_gm_crit_exact():
    assert size.gm_crit_exact() * 1e3 == pytest.approx(4.0, rel=0.02)


def test_gm_crit_approx():
    assert size.gm_crit_approx() * 1e3 == pytest.approx(3.8, rel=0.02)


def test_coil():
    inductance, resistance = size.coil()
    assert inductance * 1e9 == pytest.approx(17.26, rel=0.002)
    assert resistance == pytest.approx(10.8, rel=0.01)


def test_critical_current():
    assert size.ib_critmin(size.gm_crit_exact(), n=1.3) * 1e6 == pytest.approx(132, rel=0.03)


def test_describing_ratio():
    assert size.describing_ratio(3.0) == pytest.approx(1.85, rel=0.005)


def test_describing_ratio_limits():
    # Start from 1 at zero amplitude and approach x/2 when large
    assert size.describing_ratio(1e-4) == pytest.approx(1.0, rel=1e-3)
    assert size.describing_ratio(40.0) / 20.0 == pytest.approx(1.0, rel=0.02)


def test_bias_current():
    bias = size.ib_critmin(size.gm_crit_exact()) * size.describing_ratio(3.0)
    assert bias * 1e6 == pytest.approx(245, rel=0.03)


def test_gate_amplitude():
    assert size.amplitude(3.0, n=1.3, temp_c=27.0) * 1e3 == pytest.approx(100, rel=0.03)


def test_bessel_values():
    assert size.bessel_i(0, 3.0) == pytest.approx(4.8808, rel=1e-4)
    assert size.bessel_i(1, 3.0) == pytest.approx(3.9534, rel=1e-4)


def test_ideal_replica_ratio():
    assert size.x_for_b0(5.0) == pytest.approx(3.03, abs=0.02)
    with pytest.raises(ValueError):
        size.x_for_b0(0.5)


def test_exponential_detector():
    # Check an ideal exponential unit balances at I_B0(x) = M
    class Exponential:
        slope = 1.3 * size.thermal_voltage(27.0)

        def current(self, vgs):
            return 1e-9 * math.exp(vgs / self.slope)

        def vgs_for(self, density):
            return self.slope * math.log(density / 1e-9)

        def mean_current(self, vgs, amplitude, points=256):
            return size.Table.mean_current(self, vgs, amplitude, points)

    amplitude = size.detector_amplitude(Exponential(), ratio=4.0, coupling=1.0, offset=0.0)
    assert amplitude / Exponential.slope == pytest.approx(size.x_for_b0(4.0), rel=0.01)

    # Check the replica offset raises the balance, as a larger ratio would
    shifted = size.detector_amplitude(Exponential(), ratio=4.0, coupling=1.0, offset=0.01)
    larger = math.exp(0.01 / Exponential.slope) * 4.0
    assert shifted / Exponential.slope == pytest.approx(size.x_for_b0(larger), rel=0.01)


def test_frequency_of_ideal_tank():
    inductance, _ = size.coil()
    c12 = size.C1 * size.C2 / (size.C1 + size.C2)
    assert size.frequency(inductance, size.C1, size.C2, size.C3) == pytest.approx(
        1 / (2 * math.pi * math.sqrt(inductance * (size.C3 + c12))))
    assert size.frequency(inductance, size.C1, size.C2, size.C3) / 1e9 == pytest.approx(0.99, abs=0.01)


def test_missing_table(tmp_path):
    with pytest.raises(FileNotFoundError):
        size.Table(tmp_path / "absent.csv", 0.13)


def test_garbled_table(tmp_path):
    path = tmp_path / "garbled.csv"
    path.write_text("l_um,vgs,id_per_w\n0.13,abc,1e-6\n")
    with pytest.raises(ValueError):
        size.Table(path, 0.13)


def test_table_without_length(tmp_path):
    path = tmp_path / "other.csv"
    path.write_text("l_um,vgs,id_per_w\n0.5,0.3,1e-6\n")
    with pytest.raises(ValueError):
        size.Table(path, 0.13)


def write_blocks(folder, replicas=3, detector_length="0.15u", replica_sources=2):
    folder.mkdir(exist_ok=True)
    (folder / "sustain.spice").write_text(
        ".subckt sustain coil_g coil_d vss\nxm1 coil_d coil_g vss vss sg13_lv_nmos w=160u l=0.13u ng=32\n.ends\n")
    lines = [".subckt pkdet vdd vss coil_g vdet vrep vbp",
             f"xdetector vss gate follower follower sg13_lv_pmos w=20u l={detector_length} ng=8",
             "xsourcedet vdet vbp vdd vdd sg13_lv_pmos w=10u l=1u",
             "xoffset vdet follower vss rppd w=2u l=10u b=0"]
    lines += [f"xsourcerep{k} vrep vbp vdd vdd sg13_lv_pmos w=10u l=1u" for k in range(1, replica_sources + 1)]
    lines += [f"xreplica{k} vss bias vrep vrep sg13_lv_pmos w=20u l=0.15u ng=8" for k in range(1, replicas + 1)]
    (folder / "pkdet.spice").write_text("\n".join(lines + [".ends", ""]))
    return folder


def test_netlist_sizes_known_answer(tmp_path):
    sizes = size.netlist_sizes(write_blocks(tmp_path / "three", replicas=3, replica_sources=2))
    assert sizes["m1_width_um"] == 160.0 and sizes["m1_length_um"] == 0.13
    assert sizes["detector_width_um"] == 20.0 and sizes["detector_length_um"] == 0.15
    assert sizes["detector_ratio"] == 1.5
    assert sizes["offset_v"] == pytest.approx(13e-3, rel=1e-6)
    assert size.netlist_sizes(write_blocks(tmp_path / "one", replicas=2, replica_sources=1))["detector_ratio"] == 2.0


def test_sizes_come_from_the_circuits():
    # Check the script's sizes are those of the detector and M1 in circuits/
    sizes = size.netlist_sizes()
    assert size.DETECTOR_LENGTH_UM == sizes["detector_length_um"] == 0.15
    assert size.M1_WIDTH_UM == sizes["m1_width_um"]
    assert size.DETECTOR_RATIO == sizes["detector_ratio"] == 1.5
    assert size.DETECTOR_OFFSET == sizes["offset_v"]


def test_netlist_sizes_bad_input(tmp_path):
    with pytest.raises(ValueError):
        size.netlist_sizes(write_blocks(tmp_path / "none", replicas=0))
    with pytest.raises(ValueError):
        size.netlist_sizes(write_blocks(tmp_path / "unit", detector_length="150n"))
    with pytest.raises(FileNotFoundError):
        size.netlist_sizes(tmp_path / "absent")
