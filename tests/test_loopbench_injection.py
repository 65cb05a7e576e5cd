"""Injection figures of the loop bench."""

import pytest

from ledam import blockbench
from ledam.spiceio import SimulationError

PS = 1e-12
SKEWS_PS = (40.0, 100.0, 160.0, 220.0, 300.0)


def rows_for(balance=190.0, gain=1.2, alpha=0.25, advance=16.0):
    """Single-edge runs of a detector whose net pulse falls linearly through the balance (ps)."""
    rows = []
    for skew in SKEWS_PS:
        rows.append({"skew": skew * PS, "net": gain * alpha * (balance - skew) * PS,
                     "pump": gain * alpha * (balance - skew) * PS,
                     "advance": max(0.0, advance + alpha * (balance - skew)) * PS,
                     "won": False, "late": False})
    return rows


def test_balance_gain_and_share():
    figures = blockbench.injection_figures(rows_for())
    assert figures["balance"] == pytest.approx(190 * PS)
    assert figures["gain"] == pytest.approx(1.2)
    assert figures["alpha"] == pytest.approx(0.25)
    assert figures["advance"] == pytest.approx(16 * PS)


def test_rows_in_any_order():
    figures = blockbench.injection_figures(list(reversed(rows_for(balance=130.0))))
    assert figures["balance"] == pytest.approx(130 * PS)


def test_no_balance_inside_the_skews():
    with pytest.raises(SimulationError, match="crosses zero 0 times"):
        blockbench.injection_figures(rows_for(balance=500.0))


def test_no_injection_at_the_balance():
    rows = rows_for()
    for row in rows:
        row["advance"] = 0.0
    with pytest.raises(SimulationError, match="does not fall"):
        blockbench.injection_figures(rows)


def test_detector_alone_and_with_the_pump():
    rows = rows_for()
    for row in rows:
        row["pump"] += 20 * PS
    assert blockbench.injection_figures(rows, key="net")["balance"] == pytest.approx(190 * PS)
    assert blockbench.injection_figures(rows)["balance"] > 190 * PS


def test_trim_moves_the_balance_toward_the_target():
    # Balance at 16 ps of advance at code 10, and a gain of 1, so each code moves it by 2.4 ps
    rows = rows_for(balance=190.0, gain=1.0, alpha=0.25, advance=16.0)
    code, figures = blockbench.trim_for(rows, -20 * PS, 10, 2.4 * PS, 11 * PS)
    assert code == 8
    assert figures["advance"] == pytest.approx(11.2 * PS)


def test_trim_keeps_dn_with_the_reference_low():
    rows = rows_for(balance=190.0, gain=1.0, alpha=0.25, advance=40.0)
    code, _ = blockbench.trim_for(rows, -8 * PS, 10, 2.4 * PS, 0.0)
    assert code == 8


def test_no_trim_without_dn():
    rows = rows_for()
    assert blockbench.trim_for(rows, 20 * PS, 10, 2.4 * PS, 10 * PS) is None


def test_won_flip_between_the_runs_around_the_change():
    rows = rows_for(alpha=1.0, advance=0.0)
    for row in rows:
        row["won"] = row["skew"] < 130 * PS
    flip = blockbench.won_flip(list(reversed(rows)))
    assert flip["skew"] == pytest.approx(130 * PS)
    assert flip["advance"] == pytest.approx(60 * PS)


def test_won_flip_refuses_a_rising_or_missing_change():
    rows = rows_for()
    with pytest.raises(SimulationError, match="won does not fall"):
        blockbench.won_flip(rows)
    for row in rows:
        row["won"] = row["skew"] > 130 * PS
    with pytest.raises(SimulationError, match="won does not fall"):
        blockbench.won_flip(rows)
