"""Tests of the plot script's reading of printed figures."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import plots  # noqa: E402
from measure import waveform  # noqa: E402


def test_printed_figures_are_read(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("pnoise: running held_low\npn_bias_dbc = -113.915\npn_1m_dbc = -110.883\nnote: x = y\n")
    figures = plots.printed_figures(log)
    assert figures == {"pn_bias_dbc": -113.915, "pn_1m_dbc": -110.883}


def test_needed_figures_keep_their_order_and_fail_when_missing():
    figures = {"amp_q6_mv": 80.0, "amp_q15_mv": 120.0}
    assert plots.needed(figures, ["amp_q15_mv", "amp_q6_mv"], "model") == [120.0, 80.0]
    with pytest.raises(waveform.MeasureError, match="amp_q10_mv"):
        plots.needed(figures, ["amp_q10_mv"], "model")


def test_missing_or_empty_or_garbled_log_fails(tmp_path):
    with pytest.raises(waveform.MeasureError, match="missing"):
        plots.printed_figures(tmp_path / "absent.log")
    empty = tmp_path / "empty.log"
    empty.write_text("pnoise: running\n")
    with pytest.raises(waveform.MeasureError, match="no figures"):
        plots.printed_figures(empty)
    garbled = tmp_path / "garbled.log"
    garbled.write_text("amp_mv = 1.2.3\n")
    with pytest.raises(waveform.MeasureError, match="cannot read"):
        plots.printed_figures(garbled)


def test_corner_values_of_a_row(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nduty,tt sample 1,50.7,%,schematic\n"
                      "duty,tt sample 2,49.9,%,schematic\nduty_corners,tt,50.6,%,schematic\n")
    assert plots.corner_values(values, "duty") == [("tt sample 1", 50.7), ("tt sample 2", 49.9)]
    with pytest.raises(waveform.MeasureError, match="no row"):
        plots.corner_values(values, "amp")
