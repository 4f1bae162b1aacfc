"""Figures of the start-up post-processing on records with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import post_startup  # noqa: E402
from measure import waveform  # noqa: E402

VDD = 1.2
F0 = 1e9
AMP = 0.1
STEP = 10e-12
STOP = 300e-9


def record(path, idle_ua, run_ma, amp=AMP, release=20e-9, ready=False, ready_at=None, vctl=0.7, mirror=0.65):
    # A 1 GHz sine that grows from the release with a 20 ns time constant, a clock at
    # its zero crossings, a divider at half its rate, and the supply's idle and run currents
    time = np.arange(0, STOP + STEP / 2, STEP)
    grow = np.where(time > release, 1 - np.exp(-(time - release) / 20e-9), 0)
    coil_g = 0.6 + amp * grow * np.sin(2 * np.pi * F0 * time)
    coil_d = 0.6 - 2 * amp * grow * np.sin(2 * np.pi * F0 * time)
    clk = np.where(np.sin(2 * np.pi * F0 * time) > 0, VDD, 0.0)
    divq = np.where(np.sin(np.pi * F0 * time) > 0, VDD, 0.0)
    supply = -np.where(time < release, idle_ua * 1e-6, run_ma * 1e-3)
    control = np.full_like(time, vctl)
    tail = np.full_like(time, 0.3)
    columns = [coil_g, coil_d, clk, divq, supply, control, tail, np.full_like(time, mirror)]
    if ready:
        columns.append(np.zeros_like(time) if ready_at is None else np.where(time >= ready_at, VDD, 0.0))
    table = np.column_stack([part for column in columns for part in (time, column)])
    np.savetxt(path, table)
    return path


def test_standby_current_from_before_the_release(tmp_path):
    path = record(tmp_path / "oscillator.dat", idle_ua=200, run_ma=0.6)
    out = post_startup.figures(path, "startup", VDD)
    assert out["idd_standby_ua"] == pytest.approx(200, rel=0.01)
    assert out["idd_ma"] == pytest.approx(0.6, rel=0.01)
    assert "idd_off_ua" not in out


def test_power_down_current_in_the_wake_mode(tmp_path):
    path = record(tmp_path / "oscillator.dat", idle_ua=0.05, run_ma=0.6, release=post_startup.EVENTS["wake"]["release"])
    out = post_startup.figures(path, "wake", VDD)
    assert out["idd_off_ua"] == pytest.approx(0.05, rel=0.01)
    assert "idd_standby_ua" not in out


def test_idle_and_run_currents_kept_apart(tmp_path):
    # Unequal idle currents in both orders: each record gives its own figure
    low = post_startup.figures(record(tmp_path / "low.dat", idle_ua=100, run_ma=0.6), "startup", VDD)
    high = post_startup.figures(record(tmp_path / "high.dat", idle_ua=300, run_ma=0.4), "startup", VDD)
    assert low["idd_standby_ua"] == pytest.approx(100, rel=0.01)
    assert high["idd_standby_ua"] == pytest.approx(300, rel=0.01)
    assert high["idd_ma"] == pytest.approx(0.4, rel=0.01)


def test_amplitude_frequency_and_settling(tmp_path):
    out = post_startup.figures(record(tmp_path / "oscillator.dat", idle_ua=200, run_ma=0.6), "startup", VDD)
    assert out["f_ghz"] == pytest.approx(1.0, rel=1e-3)
    assert out["amp_mv"] == pytest.approx(100, rel=0.01)
    # within 10 % of the final amplitude after about 20 ns times ln 10 from the release
    assert out["settle_ns"] == pytest.approx(20 * np.log(10), abs=2)
    assert out["settled"] == 1
    assert out["div_cycles"] >= 49


def test_ota_drain_voltage_from_the_lower_side(tmp_path):
    # Unequal sides in both orders: the lower of vctl and the mirror node, less the tail
    out = post_startup.figures(record(tmp_path / "mirror_low.dat", 200, 0.6, vctl=0.7, mirror=0.55), "startup", VDD)
    assert out["ota_vds_mv"] == pytest.approx(250, abs=0.5)
    assert out["ctl_margin_mv"] == pytest.approx(400, abs=0.5)
    out = post_startup.figures(record(tmp_path / "control_low.dat", 200, 0.6, vctl=0.45, mirror=0.6), "startup", VDD)
    assert out["ota_vds_mv"] == pytest.approx(150, abs=0.5)


def test_release_before_the_idle_window_ends_is_not_idle(tmp_path):
    # A release at 15 ns puts run current into the idle window, which must show
    path = record(tmp_path / "oscillator.dat", idle_ua=200, run_ma=0.6, release=15e-9)
    out = post_startup.figures(path, "startup", VDD)
    assert out["idd_standby_ua"] > 250


def test_missing_record_fails(tmp_path):
    with pytest.raises(waveform.MeasureError):
        post_startup.figures(tmp_path / "absent.dat", "startup", VDD)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "oscillator.dat"
    path.write_text("0 1 0 x\n")
    with pytest.raises(waveform.MeasureError):
        post_startup.figures(path, "startup", VDD)


def test_command_prints_figures_and_fails_on_a_garbled_record(tmp_path):
    import subprocess
    script = Path(__file__).resolve().parents[1] / "benches" / "post_startup.py"
    good = record(tmp_path / "oscillator.dat", idle_ua=200, run_ma=0.6)
    done = subprocess.run([sys.executable, str(script), "--data", str(good), "--vdd", "1.2"],
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert "idd_standby_ua = 200" in done.stdout
    bad = tmp_path / "bad.dat"
    bad.write_text("0 1 0 x\n")
    done = subprocess.run([sys.executable, str(script), "--data", str(bad), "--vdd", "1.2"],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "Error: startup figures" in done.stdout


def test_command_without_the_supply_fails(tmp_path, monkeypatch):
    import subprocess
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    script = Path(__file__).resolve().parents[1] / "benches" / "post_startup.py"
    good = record(tmp_path / "oscillator.dat", idle_ua=200, run_ma=0.6)
    done = subprocess.run([sys.executable, str(script), "--data", str(good)], capture_output=True, text=True)
    assert done.returncode == 2
    assert "the supply is unknown" in done.stderr


def test_ready_time_and_its_lead_over_settling(tmp_path):
    # Ready at 300 ns is 280 ns after the release at 20 ns, about 234 ns after the amplitude settles
    out = post_startup.figures(record(tmp_path / "ready.dat", 200, 0.6, ready=True, ready_at=300e-9), "startup", VDD,
                                ready=True)
    assert out["ready_ns"] == pytest.approx(280, abs=0.1)
    assert out["ready_lead_ns"] == pytest.approx(280 - out["settle_ns"], abs=0.1)
    assert out["ready_lead_ns"] > 200


def test_ready_before_settling_has_a_negative_lead(tmp_path):
    # Ready 10 ns after the release comes about 36 ns before the amplitude settles
    out = post_startup.figures(record(tmp_path / "early.dat", 200, 0.6, ready=True, ready_at=30e-9), "startup", VDD,
                                ready=True)
    assert out["ready_ns"] == pytest.approx(10, abs=0.1)
    assert out["ready_lead_ns"] < -30


def test_ready_never_rising_gives_no_figure(tmp_path):
    out = post_startup.figures(record(tmp_path / "never.dat", 200, 0.6, ready=True), "startup", VDD, ready=True)
    assert "ready_ns" not in out and "ready_lead_ns" not in out


def test_ready_high_at_the_release_gives_no_figure(tmp_path):
    # Ready already high in standby is a fault, not a quick qualification
    path = record(tmp_path / "stuck.dat", 200, 0.6, ready=True, ready_at=0.0)
    out = post_startup.figures(path, "startup", VDD, ready=True)
    assert "ready_ns" not in out


def test_record_without_ready_gives_no_ready_figure(tmp_path):
    out = post_startup.figures(record(tmp_path / "plain.dat", 200, 0.6), "startup", VDD)
    assert "ready_ns" not in out and "ready_lead_ns" not in out


def test_ready_column_must_match_the_request(tmp_path):
    # A record with ready read as one without, or the other way round, is refused
    with_ready = record(tmp_path / "with.dat", 200, 0.6, ready=True, ready_at=300e-9)
    without = record(tmp_path / "without.dat", 200, 0.6)
    with pytest.raises(waveform.MeasureError, match="columns"):
        post_startup.figures(with_ready, "startup", VDD)
    with pytest.raises(waveform.MeasureError, match="columns"):
        post_startup.figures(without, "startup", VDD, ready=True)
