"""Tests of the phase-noise sum on figures with known answers."""

import sys
from pathlib import Path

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
