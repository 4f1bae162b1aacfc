"""Figures of the power-on clear benches on records with known answers."""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import post_powerup  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
DC_CASE = CASES / "powerup_dc"
RAMP_CASE = CASES / "powerup_ramp.dat"

# The DC case: flops hold down to 0.125 V, run released above 0.705 V going up and low again below
# 0.655 V going down, on a 10 mV grid. The ramp case: 0 to 1.2 V over 1 us, clear released at 800 ns,
# run up at 870 ns, ready up at 1870 ns, a 20 ns clock with 50 rising edges between run and ready.


def dc_copy(tmp_path):
    folder = tmp_path / "dc"
    shutil.copytree(DC_CASE, folder)
    return folder


def load(path):
    return np.loadtxt(path, ndmin=2)


def save(path, table):
    np.savetxt(path, table, fmt="%.6e")


def test_dc_figures_of_the_known_case():
    out = post_powerup.dc_figures(DC_CASE)
    assert out["retention_v"] == pytest.approx(0.125, abs=0.002)
    assert out["release_v"] == pytest.approx(0.705, abs=0.002)
    assert out["reassert_v"] == pytest.approx(0.655, abs=0.002)
    assert out["hysteresis_mv"] == pytest.approx(50, abs=2)
    assert out["release_margin_mv"] == pytest.approx(580, abs=4)
    assert out["reassert_margin_mv"] == pytest.approx(530, abs=4)


def test_release_is_the_last_rise_and_reassert_the_first_fall(tmp_path):
    # A high glitch of run at 0.30 V on the way up must not pass for the release, and one at 0.30 V on
    # the way down must not pass for the reassertion
    folder = dc_copy(tmp_path)
    for name in ("powerup_up.dat", "powerup_down.dat"):
        table = load(folder / name)
        glitch = np.isclose(table[:, 0], 0.30)
        table[glitch, 1] = table[glitch, 0]
        save(folder / name, table)
    out = post_powerup.dc_figures(folder)
    assert out["release_v"] == pytest.approx(0.705, abs=0.002)
    assert out["reassert_v"] == pytest.approx(0.655, abs=0.002)


@pytest.mark.parametrize("release, reassert", [(0.905, 0.455), (0.455, 0.405)])
def test_unequal_thresholds_in_both_orders(tmp_path, release, reassert):
    # Each sweep gives its own threshold, wherever the two lie
    folder = dc_copy(tmp_path)
    for name, level in (("powerup_up.dat", release), ("powerup_down.dat", reassert)):
        table = load(folder / name)
        table[:, 1] = np.where(table[:, 0] > level, table[:, 0], 0.0)
        save(folder / name, table)
    out = post_powerup.dc_figures(folder)
    assert out["release_v"] == pytest.approx(release, abs=0.002)
    assert out["reassert_v"] == pytest.approx(reassert, abs=0.002)
    assert out["hysteresis_mv"] == pytest.approx((release - reassert) * 1e3, abs=2)


def test_retention_below_the_release_gives_a_negative_margin(tmp_path):
    # Flops that hold down to 0.805 V leave the release of 0.705 V below them, and the margin says so
    folder = dc_copy(tmp_path)
    table = load(folder / "powerup_hold.dat")
    table[:, 1] = np.where(table[:, 0] > 0.805, table[:, 0], 0.0)
    save(folder / "powerup_hold.dat", table)
    out = post_powerup.dc_figures(folder)
    assert out["retention_v"] == pytest.approx(0.805, abs=0.002)
    assert out["release_margin_mv"] == pytest.approx(-100, abs=4)


def test_a_clear_that_never_releases_fails(tmp_path):
    # A threshold above the top of the sweep
    folder = dc_copy(tmp_path)
    table = load(folder / "powerup_up.dat")
    table[:, 1] = 0.0
    save(folder / "powerup_up.dat", table)
    with pytest.raises(post_powerup.MeasureError, match="holds run low up to the top"):
        post_powerup.dc_figures(folder)


def test_a_clear_that_never_asserts_again_fails(tmp_path):
    # run follows the supply all the way down, as with a plain RC clear at DC
    folder = dc_copy(tmp_path)
    table = load(folder / "powerup_down.dat")
    table[:, 1] = table[:, 0]
    save(folder / "powerup_down.dat", table)
    with pytest.raises(post_powerup.MeasureError, match="does not assert again"):
        post_powerup.dc_figures(folder)


def test_a_plain_rc_clear_never_holds_run_low_on_the_way_up(tmp_path):
    folder = dc_copy(tmp_path)
    table = load(folder / "powerup_up.dat")
    table[:, 1] = table[:, 0]
    save(folder / "powerup_up.dat", table)
    with pytest.raises(post_powerup.MeasureError, match="never low"):
        post_powerup.dc_figures(folder)


def test_swapped_sweeps_fail(tmp_path):
    # The upward record in the place of the downward one runs the wrong way
    folder = dc_copy(tmp_path)
    shutil.copy(DC_CASE / "powerup_up.dat", folder / "powerup_down.dat")
    with pytest.raises(post_powerup.MeasureError, match="does not run down"):
        post_powerup.dc_figures(folder)


def test_missing_and_garbled_dc_records_fail(tmp_path, capsys):
    folder = dc_copy(tmp_path)
    (folder / "powerup_hold.dat").unlink()
    assert post_powerup.main(["--dc", "--folder", str(folder)]) == 1
    assert "powerup_hold.dat is missing" in capsys.readouterr().out
    shutil.copy(DC_CASE / "powerup_hold.dat", folder)
    (folder / "powerup_up.dat").write_text("0 0 0 x\n1 1 1\n")
    assert post_powerup.main(["--dc", "--folder", str(folder)]) == 1
    out = capsys.readouterr().out
    assert "garbled" in out and " = " not in out


def test_flops_that_hold_nothing_fail(tmp_path):
    folder = dc_copy(tmp_path)
    table = load(folder / "powerup_hold.dat")
    table[:, 1] = 0.0
    save(folder / "powerup_hold.dat", table)
    with pytest.raises(post_powerup.MeasureError, match="do not hold 1 and 0"):
        post_powerup.dc_figures(folder)


def test_ramp_figures_of_the_known_case():
    out = post_powerup.ramp_figures(RAMP_CASE)
    assert out["release_ns"] == pytest.approx(797.5, abs=3)
    assert out["release_supply_v"] == pytest.approx(0.957, abs=0.005)
    assert out["clear_supply_v"] == pytest.approx(0.3, abs=0.01)
    assert out["cleared_ns"] == pytest.approx(547.5, abs=6)
    assert out["wake_ns"] == pytest.approx(70, abs=3)
    assert out["ready_delay_ns"] == pytest.approx(1070, abs=3)
    assert out["ready_edges"] == 50
    assert out["ready_high_before_release_ns"] == 0
    assert out["run_high_while_cleared_ns"] == 0


def ramp_copy(tmp_path):
    path = tmp_path / "powerup_ramp.dat"
    shutil.copy(RAMP_CASE, path)
    return path, load(path)


def pulse(table, column, start_ns, stop_ns):
    # Set a column (1 supply, 2 clear, 3 run, 4 ready, 5 clk) to the supply over a window
    time = table[:, 0]
    inside = (time >= start_ns * 1e-9) & (time < stop_ns * 1e-9)
    table[inside, 2 * column - 1] = table[inside, 1]


def test_ready_and_run_high_before_the_release_are_timed(tmp_path):
    # ready high for 50 ns and run high for 100 ns while the clear is asserted
    path, table = ramp_copy(tmp_path)
    pulse(table, 4, 400, 450)
    pulse(table, 3, 500, 600)
    save(path, table)
    out = post_powerup.ramp_figures(path)
    assert out["ready_high_before_release_ns"] == pytest.approx(50, abs=6)
    assert out["run_high_while_cleared_ns"] == pytest.approx(100, abs=6)
    # the first rise of ready after the release is still the one that counts
    assert out["ready_delay_ns"] == pytest.approx(1070, abs=3)


@pytest.mark.parametrize("ready_ns, edges", [(1272, 20), (1672, 40)])
def test_edges_and_delay_follow_ready(tmp_path, ready_ns, edges):
    path, table = ramp_copy(tmp_path)
    table[:, 7] = np.where(table[:, 0] < ready_ns * 1e-9, 0.0, table[:, 1])
    save(path, table)
    out = post_powerup.ramp_figures(path)
    assert out["ready_edges"] == edges
    assert out["ready_delay_ns"] == pytest.approx(ready_ns + 0.5 - 797.5, abs=3)


def test_the_last_release_counts(tmp_path):
    # A clear that lets go at 600 ns and asserts again at 650 ns releases at 800 ns
    path, table = ramp_copy(tmp_path)
    time = table[:, 0]
    table[(time >= 600e-9) & (time < 650e-9), 3] = 0.0
    save(path, table)
    assert post_powerup.ramp_figures(path)["release_ns"] == pytest.approx(797.5, abs=3)


@pytest.mark.parametrize("column, message", [(2, "never asserted"), (4, "ready does not rise"), (3, "run does not rise")])
def test_ramp_without_an_event_fails(tmp_path, column, message):
    path, table = ramp_copy(tmp_path)
    table[:, 2 * column - 1] = 0.0
    save(path, table)
    with pytest.raises(post_powerup.MeasureError, match=message):
        post_powerup.ramp_figures(path)


def test_a_clear_that_never_releases_on_the_ramp_fails(tmp_path):
    path, table = ramp_copy(tmp_path)
    table[:, 3] = table[:, 1]
    save(path, table)
    with pytest.raises(post_powerup.MeasureError, match="never releases"):
        post_powerup.ramp_figures(path)


def test_missing_and_garbled_ramp_records_fail(tmp_path, capsys):
    assert post_powerup.main(["--ramp", "--folder", str(tmp_path)]) == 1
    assert "powerup_ramp.dat is missing" in capsys.readouterr().out
    (tmp_path / "powerup_ramp.dat").write_text("0 0 0 0\n")
    assert post_powerup.main(["--ramp", "--folder", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "Error" in out and " = " not in out


def test_a_mode_is_required():
    with pytest.raises(SystemExit):
        post_powerup.main([])
