"""Ring tuning range figures."""

import math

import pytest

from ledam.tuning import band_span, range_figures

VCTRL = [0.45, 0.65, 0.85, 1.05, 1.25]


def linear_curves(spans):
    """Curves rising linearly in vctrl over the given (f_low, f_high) spans, code 0 first."""
    curves = {}
    for code, (low, high) in enumerate(spans):
        curves[code] = [(v, low + (high - low) * (v - VCTRL[0]) / (VCTRL[-1] - VCTRL[0]))
                        for v in VCTRL]
    return curves


def test_band_span_of_unordered_points():
    assert band_span([(1.25, 820.0), (0.45, 640.0), (0.85, 760.0)]) == (640.0, 820.0)


def test_overlap_least_at_fast_end_when_spans_shrink():
    # Leave out band 4, which stays below 600 MHz with a small overlap
    curves = linear_curves([(780, 920), (700, 830), (630, 750), (570, 680), (500, 590)])
    figures = range_figures(curves)
    assert figures["f_min_mhz"] == 500 and figures["f_max_mhz"] == 920
    assert figures["overlap_pct"] == pytest.approx(100 * 50 / 130)
    assert figures["overlap_pair"] == (0, 1)


def test_overlap_least_at_slow_end_when_spans_grow():
    curves = linear_curves([(740, 820), (680, 770), (610, 710), (540, 640)])
    figures = range_figures(curves)
    assert figures["overlap_pct"] == pytest.approx(30.0)
    assert figures["overlap_pair"] == (2, 3)


def test_gap_between_bands_is_negative():
    figures = range_figures(linear_curves([(700, 800), (600, 690)]))
    assert figures["overlap_pct"] == pytest.approx(-100 * 10 / 90)


def test_step_largest_in_either_order():
    # Put the 10% step first (centres 770, 700 and 680 MHz)
    figures = range_figures(linear_curves([(700, 840), (640, 760), (620, 740)]))
    assert figures["band_step_pct"] == pytest.approx(10.0)
    assert figures["step_pair"] == (0, 1)

    # Put the 10% step last (centres 721, 700 and 636.36 MHz)
    figures = range_figures(linear_curves([(661, 781), (640, 760), (576.36, 696.36)]))
    assert figures["band_step_pct"] == pytest.approx(10.0, abs=1e-3)
    assert figures["step_pair"] == (1, 2)


def test_step_taken_at_vctrl_nearest_vmid():
    # Bend the curves so the point nearest vmid is off the span centre
    curves = {0: [(0.45, 650.0), (0.84, 780.0), (1.25, 800.0)],
              1: [(0.45, 600.0), (0.86, 700.0), (1.25, 730.0)]}
    assert range_figures(curves, vmid=0.85)["band_step_pct"] == pytest.approx(100 * 80 / 700)
    assert range_figures(curves)["band_step_pct"] == pytest.approx(100 * 60 / 665)


def test_bad_band_fails():
    good = [(0.45, 600.0), (1.25, 700.0)]
    for bad, message in [([], "at least two"), ([(0.85, 650.0)], "at least two"),
                         ([(0.45, 650.0), (1.25, 0.0)], "non-positive"),
                         ([(0.45, 650.0), (1.25, math.nan)], "non-finite"),
                         ([(0.45, 650.0), (1.25, 650.0)], "no fine range")]:
        with pytest.raises(ValueError, match=f"band 1: .*{message}"):
            range_figures({0: good, 1: bad})


def test_no_pair_in_target_range_fails():
    with pytest.raises(ValueError, match="no adjacent bands"):
        range_figures(linear_curves([(900, 1000), (820, 920), (500, 590)]))
    with pytest.raises(ValueError, match="no adjacent bands"):
        range_figures({0: [(0.45, 650.0), (1.25, 750.0)], 2: [(0.45, 600.0), (1.25, 700.0)]})
