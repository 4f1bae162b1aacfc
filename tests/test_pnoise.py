"""Tests of the phase-noise sum on figures with known answers."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pnoise  # noqa: E402


def test_leeson_known_value():
    # 2kT/P = 4.14e-16 at 300 K and 20 uW, and (f0 / (2 Q df))^2 = 2500
    assert pnoise.leeson_dbc(1.0, 300.0, 20e-6, 1e9, 10.0, 1e6) == pytest.approx(-119.83, abs=0.02)


def test_leeson_scales_with_factor_power_and_offset():
    base = pnoise.leeson_dbc(2.0, 300.0, 20e-6, 1e9, 10.0, 1e6)
    assert pnoise.leeson_dbc(4.0, 300.0, 20e-6, 1e9, 10.0, 1e6) - base == pytest.approx(3.01, abs=0.01)
    assert pnoise.leeson_dbc(2.0, 300.0, 40e-6, 1e9, 10.0, 1e6) - base == pytest.approx(-3.01, abs=0.01)
    assert pnoise.leeson_dbc(2.0, 300.0, 20e-6, 1e9, 10.0, 2e6) - base == pytest.approx(-6.02, abs=0.01)


def test_frequency_noise_known_value():
    assert pnoise.fm_dbc(2.0, 1e6) == pytest.approx(-120.0, abs=1e-9)
    assert pnoise.fm_dbc(4.0, 1e6) == pytest.approx(-116.99, abs=0.01)


def test_power_sum_in_both_orders():
    assert pnoise.power_sum_db([-110.0, -110.0]) == pytest.approx(-106.99, abs=0.01)
    assert pnoise.power_sum_db([-105.0, -120.0]) == pytest.approx(pnoise.power_sum_db([-120.0, -105.0]))
    assert pnoise.power_sum_db([-105.0, -120.0]) == pytest.approx(-104.86, abs=0.01)


def test_missing_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit):
        pnoise.environment()


def test_am_share_of_a_restored_amplitude():
    # 2 pi x 1 MHz x 10 ns = 0.0628, so the share is 0.00393 (-24 dB)
    assert pnoise.am_share(10e-9, 1e6) == pytest.approx(0.003933, rel=1e-3)
    assert pnoise.am_share(20e-9, 1e6) == pytest.approx(4 * pnoise.am_share(10e-9, 1e6), rel=0.02)
    assert pnoise.am_share(1.0, 1e6) == pytest.approx(1.0, rel=1e-6)


def tank_responses(folder, c_gate, c_drain, gm=None, frequency=1e9):
    # Run the injections on a bare tank, with an ideal transconductor when gm is given
    device = [f"gdevice coil_d 0 coil_g 0 {gm}"] if gm else []
    text = "\n".join(["* bare tank", "lcoil coil_g coil_mid 17.26n", "rcoil coil_mid coil_d 10.8",
                      f"c1 coil_g 0 {c_gate}", f"c2 coil_d 0 {c_drain}", *device,
                      *pnoise.injection_lines(frequency), ".end", ""])
    log = pnoise.simulate({"SIGNOFF_DIR": str(folder)}, "tank", text)
    return pnoise.responses(log)


def test_equal_divider_weights(tmp_path):
    weight_g, weight_d = pnoise.node_weights(tank_responses(tmp_path, "1p", "1p"))
    assert weight_d == pytest.approx(0.25, rel=0.03)
    assert weight_g == pytest.approx(0.25, rel=0.03)


@pytest.mark.parametrize("c_gate, c_drain", [(2e-12, 1e-12), (1e-12, 2e-12)])
def test_unequal_divider_weights_in_both_orders(tmp_path, c_gate, c_drain):
    # A current into one node reaches the coil through the other node's capacitor
    weight_g, weight_d = pnoise.node_weights(tank_responses(tmp_path, c_gate, c_drain))
    assert weight_g == pytest.approx((c_drain / (c_gate + c_drain)) ** 2, rel=0.03)
    assert weight_d == pytest.approx((c_gate / (c_gate + c_drain)) ** 2, rel=0.03)


def pierce_critical(c_gate, c_drain):
    # gm R (C1 + C2) / L and the resonance of L with C1 and C2 in series
    series = c_gate * c_drain / (c_gate + c_drain)
    return 10.8 * (c_gate + c_drain) / 17.26e-9, 1 / (2 * math.pi * math.sqrt(17.26e-9 * series))


def nodal_weights(c_gate, c_drain, gm, frequency):
    # Solve the tank nodes directly and weight each injection by the coil current it drives
    omega = 2 * math.pi * frequency
    coil = 1 / (10.8 + 1j * omega * 17.26e-9)
    matrix = np.array([[1j * omega * c_gate + coil, -coil], [gm - coil, 1j * omega * c_drain + coil]])
    currents = {}
    for name, source in (("gate", [1, 0]), ("drain", [0, 1]), ("across", [-1, 1])):
        gate, drain = np.linalg.solve(matrix, np.array(source, dtype=complex))
        currents[name] = (gate - drain) * coil
    return [abs(currents[name] / currents["across"]) ** 2 for name in ("gate", "drain")]


@pytest.mark.parametrize("c_gate, c_drain", [(2e-12, 1e-12), (1e-12, 2e-12)])
def test_running_step_of_an_ideal_pierce(tmp_path, c_gate, c_drain):
    # A 5 mS transconductor must lose all but the critical gm, in both orders of the capacitors
    critical, frequency = pierce_critical(c_gate, c_drain)
    found = tank_responses(tmp_path, c_gate, c_drain, gm=5e-3, frequency=frequency)
    step = pnoise.running_step(found)
    assert step == pytest.approx(5e-3 - critical, rel=0.01)
    expected = nodal_weights(c_gate, c_drain, critical, frequency)
    assert pnoise.node_weights(found, step) == pytest.approx(expected, rel=0.02)
    assert pnoise.node_weights(found, 0.0) == pytest.approx(nodal_weights(c_gate, c_drain, 5e-3, frequency), rel=0.02)


def test_tank_without_injections_fails(tmp_path):
    text = "* bare tank\nlcoil coil_g 0 17.26n\nc3 coil_g 0 1p\n.control\nset num_threads=1\nop\n.endc\n.end\n"
    log = pnoise.simulate({"SIGNOFF_DIR": str(tmp_path)}, "empty", text)
    with pytest.raises(SystemExit):
        pnoise.responses(log)


GOOD = "response_gate = 1 0 2 0\nresponse_drain = 3 0 4 0\nresponse_across = 4 0 1 0\n"


@pytest.mark.parametrize("log", [
    "",
    GOOD.replace("response_drain = 3 0 4 0\n", ""),
    GOOD.replace("4 0 1 0", "nan 0 1 0"),
    GOOD.replace("4 0 1 0", "4.0e 0 1 0"),
    GOOD.replace("4 0 1 0", "4 0 1"),
    GOOD.replace("1 0 2 0", "0 0 2 0"),
])
def test_missing_or_garbled_responses(log):
    with pytest.raises(SystemExit):
        pnoise.responses(log)


def test_weight_known_values():
    found = pnoise.responses(GOOD)
    assert pnoise.node_weights(found) == pytest.approx((0.0625, 0.5625))
    with pytest.raises(SystemExit):
        pnoise.node_weight(1.0, 0.0)


def test_excess_factor_follows_each_weight():
    # 4kT G_coil of 1e-21 A^2/Hz against 3e-21 at the gate and 8e-21 at the drain
    assert pnoise.excess_factor((3e-21, 8e-21), (1.0, 1.0), 1e-21) == pytest.approx(11.0)
    assert pnoise.excess_factor((3e-21, 8e-21), (0.35, 0.25), 1e-21) == pytest.approx(3.05)
    assert pnoise.excess_factor((3e-21, 8e-21), (0.25, 0.35), 1e-21) == pytest.approx(3.55)


def test_fixture_shared_with_the_start_up_benches():
    lines, henry, ohm = pnoise.fixture_lines()
    assert henry == pytest.approx(17.26e-9)
    assert ohm == pytest.approx(10.8)
    text = pnoise.fixture(1.08, 0, "1.08")
    assert "vvdd vdd 0 {vdd} ac 1" in text
    assert ".param vdd=1.08" in text
    assert "noisy=0" in text and "ven en_source 0 1.08" in text
    # the models, options and includes are the noise bench's own
    assert not any(line.lower().startswith((".lib", ".include", ".options")) for line in text.splitlines())


def test_fixture_without_its_coil_fails():
    text = pnoise.FIXTURE.read_text()
    garbled = "\n".join(line for line in text.splitlines() if not line.startswith("lcoil"))
    with pytest.raises(SystemExit):
        pnoise.fixture_lines(garbled)


def test_fixture_with_a_garbled_coil_value_fails():
    text = pnoise.FIXTURE.read_text().replace("17.26n", "17.26nh?")
    with pytest.raises(SystemExit):
        pnoise.fixture_lines(text)


def test_spice_numbers_with_their_suffixes():
    assert pnoise.si_value("17.26n") == pytest.approx(17.26e-9)
    assert pnoise.si_value("1meg") == pytest.approx(1e6)
    assert pnoise.si_value("10.8") == pytest.approx(10.8)
    assert pnoise.si_value("2M") == pytest.approx(2e-3)
