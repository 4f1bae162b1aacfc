"""Tests of the latch-up and wide-metal spacing measurements."""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"
sys.path.insert(0, str(SCRIPT.parent))
import rules  # noqa: E402

# Kit layer map (layer, datatype)
ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def draw(path, boxes, top="TOP"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for spec, box in boxes:
        cell.shapes(layout.layer(*spec)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def tie(x, y):
    return [(ACTIV, (x, y, x + 1, y + 10)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 10.2)),
            (CONT, (x + 0.42, y + 4.92, x + 0.58, y + 5.08))]


def nplus_at(x, y, distance):
    """N+ area whose far edge is the given distance right of a tie drawn at x, y."""
    return [(ACTIV, (x + 5, y + 2, x + 1 + distance, y + 8))]


def pair(x, y, distance):
    return tie(x, y) + nplus_at(x, y, distance)


def latchup(tmp_path, boxes):
    return rules.check_latchup(draw(tmp_path / "lu.gds", boxes))


def result(results, name):
    return next(found for found in results if found.name == name)


# LU.b

def test_latchup_near_passes(tmp_path):
    found = latchup(tmp_path, pair(0, 0, 15))
    assert found.count == 0
    assert found.worst == pytest.approx(15, abs=0.005)


def test_latchup_far_fails(tmp_path):
    found = latchup(tmp_path, pair(0, 0, 25))
    assert found.count == 1
    assert found.worst == pytest.approx(25, abs=0.005)
    assert found.markers.area() * 1e-6 == pytest.approx(5 * 6, rel=0.01)


@pytest.mark.parametrize("order", [(15, 25), (25, 15)])
def test_latchup_picks_farthest_in_both_orders(tmp_path, order):
    found = latchup(tmp_path, pair(0, 0, order[0]) + pair(0, 100, order[1]))
    assert found.count == 1
    assert found.worst == pytest.approx(25, abs=0.005)


def test_latchup_butted_tie(tmp_path):
    found = latchup(tmp_path, tie(0, 0) + [(ACTIV, (1, 2, 3.2, 8))])
    assert found.count == 0
    assert found.worst == pytest.approx(2, abs=0.005)


def test_latchup_distance_is_euclidean(tmp_path):
    boxes = tie(0, 0) + [(ACTIV, (13, 13, 14, 14))]
    found = latchup(tmp_path, boxes)
    assert found.count == 0
    assert found.worst == pytest.approx((13**2 + 4**2) ** 0.5, abs=0.01)


def test_latchup_ignores_nplus_in_nwell(tmp_path):
    well = [(ACTIV, (60, 2, 62, 8)), (NWELL, (59, 1, 63, 9))]
    found = latchup(tmp_path, pair(0, 0, 15) + well)
    assert found.count == 0
    assert found.worst == pytest.approx(15, abs=0.005)
    assert latchup(tmp_path, pair(0, 0, 15) + well[:1]).count == 1


def test_latchup_tie_needs_contact(tmp_path):
    boxes = [box for box in pair(0, 0, 15) if box[0] != CONT]
    assert latchup(tmp_path, boxes).worst == float("inf")


def test_latchup_tie_needs_psd(tmp_path):
    boxes = [box for box in pair(0, 0, 15) if box[0] != PSD]
    assert latchup(tmp_path, boxes).worst == float("inf")


def test_latchup_tie_outside_nwell(tmp_path):
    boxes = pair(0, 0, 15) + [(NWELL, (-1, -1, 2, 11))]
    assert latchup(tmp_path, boxes).worst == float("inf")


def test_latchup_ring_tie_keeps_its_hole(tmp_path):
    sides = [(0, 0, 70, 1), (0, 69, 70, 70), (0, 0, 1, 70), (69, 0, 70, 70)]
    boxes = [(layer, side) for side in sides for layer in (ACTIV, PSD)]
    boxes += [(CONT, (30, 0.42, 30.16, 0.58)), (ACTIV, (34, 34, 36, 36))]
    found = latchup(tmp_path, boxes)
    assert found.count == 1
    assert found.worst == pytest.approx(34, abs=0.01)


def test_latchup_needs_activ(tmp_path):
    with pytest.raises(rules.LayoutError):
        latchup(tmp_path, [(METAL1, (0, 0, 1, 1))])


# Wide-line spacing

def lines(layer, width, space, run, narrow=0.2, length=None, y=0):
    """A line and a neighbour beside it, which faces it over the run."""
    return [(layer, (0, y, width, y + (length or run))),
            (layer, (width + space, y, width + space + narrow, y + run))]


def spacing(tmp_path, boxes):
    return rules.check_spacing(draw(tmp_path / "metal.gds", boxes))


@pytest.mark.parametrize("name, layer, width, space, run, length, narrow, count, smallest", [
    ("M1.e", METAL1, 1.0, 0.25, 5, None, 0.2, 0, 0.25),
    ("M1.e", METAL1, 1.0, 0.20, 5, None, 0.2, 1, 0.20),
    ("M1.e", METAL1, 1.0, 0.22, 5, None, 0.2, 0, 0.22),
    ("M1.e", METAL1, 0.35, 0.20, 5, None, 0.2, 1, 0.20),
    ("M1.e", METAL1, 0.3, 0.18, 5, None, 0.2, 0, None),
    ("M1.e", METAL1, 1.0, 0.20, 1.5, 5, 0.2, 1, 0.20),
    ("M1.e", METAL1, 1.0, 0.20, 0.9, 5, 0.2, 0, None),
    ("M3.e", METAL3, 1.0, 0.26, 5, None, 0.2, 0, 0.26),
    ("M3.e", METAL3, 1.0, 0.22, 5, None, 0.2, 1, 0.22),
    ("M3.e", METAL3, 1.0, 0.24, 5, None, 0.2, 0, 0.24),
    ("M3.e", METAL3, 0.35, 0.22, 5, None, 0.2, 0, None),
    ("M3.e", METAL3, 0.45, 0.22, 5, None, 0.2, 1, 0.22),
    ("M3.e", METAL3, 1.0, 0.22, 1.5, 5, 0.2, 1, 0.22),
    ("M3.e", METAL3, 1.0, 0.22, 0.9, 5, 0.2, 0, None),
    ("M1.f", METAL1, 12, 0.65, 20, None, 12, 0, 0.65),
    ("M1.f", METAL1, 12, 0.50, 20, None, 12, 1, 0.50),
    ("M1.f", METAL1, 12, 0.60, 20, None, 12, 0, 0.60),
    ("M1.f", METAL1, 7, 0.50, 20, None, 7, 0, None),
    ("M1.f", METAL1, 12, 0.50, 12, 20, 0.3, 1, 0.50),
    ("M1.f", METAL1, 12, 0.50, 8, 20, 0.3, 0, None),
    ("M2.f", METAL2, 12, 0.65, 20, None, 12, 0, 0.65),
    ("M2.f", METAL2, 12, 0.50, 20, None, 12, 1, 0.50),
    ("M2.f", METAL2, 7, 0.50, 20, None, 7, 0, None),
    ("M2.f", METAL2, 12, 0.50, 12, 20, 0.3, 1, 0.50),
    ("M2.f", METAL2, 12, 0.50, 8, 20, 0.3, 0, None),
    ("TM2.bR", TOPMETAL2, 6, 5.2, 60, None, 2, 0, 5.2),
    ("TM2.bR", TOPMETAL2, 6, 4.5, 60, None, 2, 1, 4.5),
    ("TM2.bR", TOPMETAL2, 4, 4.5, 60, None, 2, 0, None),
    ("TM2.bR", TOPMETAL2, 6, 4.5, 40, 60, 2, 0, None),
])
def test_wide_line_space(tmp_path, name, layer, width, space, run, length, narrow, count, smallest):
    found = spacing(tmp_path, lines(layer, width, space, run, narrow, length))
    assert result(found, name).count == count
    if smallest is None:
        assert result(found, name).worst is None
    else:
        assert result(found, name).worst == pytest.approx(smallest, abs=0.0005)


@pytest.mark.parametrize("name", ["M1.e", "M3.e"])
def test_other_layers_stay_clean(tmp_path, name):
    layer = METAL1 if name == "M1.e" else METAL3
    found = spacing(tmp_path, lines(layer, 1.0, 0.20, 5))
    for other in found:
        if other.name != name:
            assert other.count == 0 and other.worst is None


def test_ten_micron_case_is_not_a_one_micron_violation(tmp_path):
    found = spacing(tmp_path, lines(METAL1, 12, 0.5, 20, narrow=12))
    assert result(found, "M1.e").count == 0
    assert result(found, "M1.e").worst == pytest.approx(0.5, abs=0.0005)


def test_topmetal2_inductor_is_not_wide(tmp_path):
    boxes = lines(TOPMETAL2, 6, 4.5, 60, narrow=2) + [(IND, (-1, -1, 7, 61))]
    assert result(spacing(tmp_path, boxes), "TM2.bR").count == 0


@pytest.mark.parametrize("order", [(0.25, 0.20), (0.20, 0.25)])
def test_space_picks_smallest_in_both_orders(tmp_path, order):
    boxes = lines(METAL1, 1, order[0], 5) + lines(METAL1, 1, order[1], 5, y=20)
    found = result(spacing(tmp_path, boxes), "M1.e")
    assert found.count == 1
    assert found.worst == pytest.approx(0.20, abs=0.0005)


def test_two_wide_lines_count_once(tmp_path):
    found = result(spacing(tmp_path, lines(METAL1, 1, 0.2, 5, narrow=1)), "M1.e")
    assert found.count == 1


def test_empty_metal_layers_are_marked(tmp_path):
    found = spacing(tmp_path, lines(METAL1, 1, 0.25, 5))
    assert not result(found, "M2.e").present
    assert result(found, "M1.e").present


def test_spacing_needs_metal(tmp_path):
    with pytest.raises(rules.LayoutError):
        spacing(tmp_path, pair(0, 0, 15))


def test_notch_in_one_polygon(tmp_path):
    boxes = lines(METAL1, 1, 0.2, 5) + [(METAL1, (0, 5, 1.4, 6))]
    found = result(spacing(tmp_path, boxes), "M1.e")
    assert found.count == 1
    assert found.worst == pytest.approx(0.2, abs=0.0005)


# Inputs and command line

def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, timeout=120)


def test_missing_file(tmp_path):
    with pytest.raises(rules.LayoutError):
        rules.check_latchup(tmp_path / "none.gds")
    assert run(tmp_path / "none.gds").returncode != 0


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a stream file\n" * 20)
    with pytest.raises(rules.LayoutError):
        rules.check_spacing(path)
    assert run(path).returncode != 0


def test_truncated_file(tmp_path):
    path = draw(tmp_path / "whole.gds", pair(0, 0, 15) + lines(METAL1, 1, 0.25, 5, y=40))
    cut = tmp_path / "cut.gds"
    cut.write_bytes(path.read_bytes()[:200])
    assert run(cut).returncode != 0


def test_empty_layout(tmp_path):
    path = draw(tmp_path / "empty.gds", [])
    with pytest.raises(rules.LayoutError):
        rules.check_latchup(path)
    with pytest.raises(rules.LayoutError):
        rules.check_spacing(path)
    assert run(path).returncode != 0


def test_missing_top_cell(tmp_path):
    path = draw(tmp_path / "core.gds", pair(0, 0, 15) + lines(METAL1, 1, 0.25, 5, y=40))
    assert run(path, "--top", "nocell").returncode != 0


def test_command_line_passes(tmp_path):
    path = draw(tmp_path / "core.gds", pair(0, 0, 15) + lines(METAL1, 1, 0.25, 5, y=40), top="core")
    done = run(path, "--top", "core")
    assert done.returncode == 0, done.stdout + done.stderr
    assert "LU.b N+ area to substrate tie: 0 violations, farthest point 15.000 um" in done.stdout
    assert "M1.e" in done.stdout and "smallest space 0.250 um" in done.stdout
    assert "measuring" in done.stderr


@pytest.mark.parametrize("boxes", [
    pair(0, 0, 25) + lines(METAL1, 1, 0.25, 5, y=40),
    pair(0, 0, 15) + lines(METAL1, 1, 0.20, 5, y=40),
])
def test_command_line_fails_on_violation(tmp_path, boxes):
    done = run(draw(tmp_path / "core.gds", boxes))
    assert done.returncode == 1
    assert " 1 violations" in done.stdout
