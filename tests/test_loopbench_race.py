"""Race figures and presets of the loop bench."""

import numpy as np
import pytest

from ledam import blockbench
from ledam.spiceio import SimulationError

PS = 1e-12


def rows_for(gain=1.1, tie=12.0, step=3.0, zero=-5.0, opening=None):
    """Race windows that lead the tie by 25 ps, and a detector whose balance is zero + step * code.

    Every figure is in ps.
    """
    rows = []
    for index, (lead, code) in enumerate(blockbench.RACE_PLAN):
        skew = tie + lead + (25.0 if index else 0.0)
        advance = skew - tie
        if opening is not None and advance > opening:
            advance = opening
        balance = zero + step * code
        rows.append({"lead": lead, "code": code, "skew": skew * PS,
                     "net": gain * (skew - balance) * PS, "advance": advance * PS,
                     "won": True, "late": False})
    return rows


def test_gain_balance_and_tie():
    figures = blockbench.race_figures(rows_for())
    assert figures["gain"] == pytest.approx(1.1)
    assert figures["tie"] == pytest.approx(12 * PS)
    for code in range(16):
        assert figures["balance"][code] == pytest.approx((-5 + 3 * code) * PS)


def test_tie_ignores_windows_injected_at_the_opening():
    figures = blockbench.race_figures(rows_for(opening=40.0))
    assert figures["tie"] == pytest.approx(12 * PS)
    assert (figures["driven"], figures["tie_bound"]) == (4, False)


def test_tie_bound_when_every_window_came_at_the_opening():
    figures = blockbench.race_figures(rows_for(opening=20.0))
    assert figures["tie_bound"]
    assert figures["tie"] == pytest.approx(17 * PS)


def test_no_injection_leaves_tie_unmeasured():
    rows = rows_for()
    for row in rows:
        row["advance"] = -6.4 * PS
    figures = blockbench.race_figures(rows)
    assert figures["injected"] == 0
    assert np.isnan(figures["tie"])
