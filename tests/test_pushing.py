"""Tests of the pushing bench's frequency shift."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pushing  # noqa: E402


def test_shift_of_known_frequencies():
    # 0.95 and 0.96 GHz are 1.047 % apart about their mean
    assert pushing.shift_pct(0.95e9, 0.96e9) == pytest.approx(1.0471, abs=1e-4)


def test_shift_is_a_magnitude_in_both_orders():
    assert pushing.shift_pct(0.96e9, 0.95e9) == pytest.approx(pushing.shift_pct(0.95e9, 0.96e9))


def test_double_frequency_is_not_a_small_shift():
    assert pushing.shift_pct(0.5e9, 1e9) == pytest.approx(200 / 3)


@pytest.mark.parametrize("low, high", [(0.0, 1e9), (1e9, -1e9), (float("nan"), 1e9)])
def test_missing_or_garbled_frequency_fails(low, high):
    with pytest.raises(ValueError):
        pushing.shift_pct(low, high)
