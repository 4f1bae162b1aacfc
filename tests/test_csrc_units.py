"""Tests of the typed-out csrc output units."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "circuits"))
import csrc_units  # noqa: E402


def test_committed_netlist_matches_its_rows():
    path = Path(csrc_units.__file__).with_name("csrc.spice")
    text = path.read_text()
    assert csrc_units.rewrite(text) == text


def test_rows_repeat_each_unit_once():
    lines = csrc_units.rows()
    assert len(lines) == 2 * csrc_units.UNITS
    assert len(set(line.split()[0] for line in lines)) == len(lines)


def test_missing_marker():
    with pytest.raises(ValueError):
        csrc_units.rewrite("* csrc\n.subckt csrc\n.ends\n")
