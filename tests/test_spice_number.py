"""Tests of the SPICE number reader shared by the noise bench and the wiring row."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import spice  # noqa: E402


def test_known_values_with_their_suffixes():
    assert spice.value("17.26n") == pytest.approx(17.26e-9)
    assert spice.value("1meg") == pytest.approx(1e6)
    assert spice.value("2M") == pytest.approx(2e-3)
    assert spice.value("4.7k") == pytest.approx(4700.0)
    assert spice.value("10.8") == pytest.approx(10.8)
    assert spice.value("-3e-15") == pytest.approx(-3e-15)


def test_scale_of_the_result():
    assert spice.value("0.5p", exponent=-15) == pytest.approx(500.0)
    assert spice.value("2e-15", exponent=-15) == pytest.approx(2.0)
    # milli and mega differ by nine decades, not a factor of 2
    assert spice.value("1m", exponent=-15) == pytest.approx(1e12)
    assert spice.value("1meg", exponent=-15) == pytest.approx(1e21)


def test_unit_letters_only_where_asked():
    assert spice.value("1.5fF", exponent=-15, unit_letters=True) == pytest.approx(1.5)
    with pytest.raises(ValueError):
        spice.value("17.26nH")


@pytest.mark.parametrize("text", ["", "n", "1.2.3", "17.26nh?", "x10"])
def test_garbled_numbers_fail(text):
    with pytest.raises(ValueError):
        spice.value(text, unit_letters=True)


def test_ngspice_failure_names_the_first_error_line():
    log = "Note: gmin stepping\nError: measure tq failed\nError: later\n"
    assert spice.ngspice_failure(log, 0) == "Error: measure tq failed"
    assert spice.ngspice_failure("Note: done\n", 0) is None
    assert spice.ngspice_failure("Note: done\n", 2) == "exit 2"


def test_ngspice_failure_takes_extra_phrases_only_where_asked():
    log = "no such vector ready\n"
    assert spice.ngspice_failure(log, 0) is None
    assert spice.ngspice_failure(log, 0, also=("no such vector",)) == "no such vector ready"
