"""Band search counts."""

import pytest

from ledam.bandbench import REACH, band_count


def test_count_as_band_makes_it():
    count, share = band_count(604.7e6, 8)
    assert count == pytest.approx(193.5, abs=0.01)
    assert share < 1 - REACH
    count, share = band_count(650e6, 8)
    assert count == pytest.approx(208)
    assert share == pytest.approx(13 / 16)
    assert band_count(712.5e6, 6)[1] == pytest.approx(1 + REACH)
