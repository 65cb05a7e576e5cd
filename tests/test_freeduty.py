"""Free-running duty bench."""

import pytest

from ledam.freeduty import band_rule, guess_vctrl


def test_vctrl_guess_through_the_nearest_points():
    known = [(0.8025, 602.8e6), (1.0205, 815.0e6), (1.0083, 806.9e6)]
    assert guess_vctrl(known, 700e6) == pytest.approx(0.8025 + 97.2 * (1.0083 - 0.8025) / 204.1, abs=1e-4)
    assert guess_vctrl(known[:1], 602.8e6) == pytest.approx(0.8025)
    assert guess_vctrl(known[:1], 800e6) > 0.8025


def test_band_rule_keeps_the_nearer_of_the_bracketing_bands():
    ladder = [950e6, 860e6, 780e6, 705e6, 640e6, 590e6, 545e6] + [500e6 - 20e6 * step for step in range(9)]
    measured = []

    def frequency(band):
        measured.append(band)
        return ladder[band]

    assert band_rule(600e6, 2, frequency) == 5
    assert band_rule(620e6, 6, frequency) == 4
    assert band_rule(800e6, 0, frequency) == 2
    assert band_rule(1000e6, 3, frequency) == 0
    assert band_rule(300e6, 12, frequency) == 15
    assert set(measured) <= set(range(16))
