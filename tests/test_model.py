"""Model deck, fit and run figures."""

import numpy as np
import pytest

from ledam import modelblocks, modelrun
from ledam.modeldeck import Params, read_raw, reference_pwl, wrap
from ledam.spiceio import SimulationError


def square(period, high, cycles, step=1e-12, start=0.0):
    t = np.arange(0, cycles * period, step)
    phase = (t - start) % period
    return t, (phase < high).astype(float)


def test_pulses_finds_the_narrow_high_pulse():
    t, out = square(1e-9, 0.5e-9, 40)
    runt = (t > 20.0e-9) & (t < 20.4e-9)
    out[(t >= 20.0e-9) & (t < 20.5e-9)] = 0.0
    out[runt & (t >= 20.2e-9)] = 1.0
    narrowest, at = modelrun.pulses(t, out)
    assert narrowest == pytest.approx(20.0, abs=0.5)
    assert at == pytest.approx(20.2e-9, abs=2e-12)


def test_pulses_finds_a_narrow_low_pulse():
    t, out = square(1e-9, 0.5e-9, 40)
    out[(t >= 10.5e-9) & (t < 10.8e-9)] = 1.0
    narrowest, _ = modelrun.pulses(t, out)
    assert narrowest == pytest.approx(20.0, abs=0.5)


def test_pulses_judge_each_burst_by_its_own_period():
    # A parked gap splits 1 ns pulses at 50% from 2 ns pulses at 30%
    t1, out1 = square(1e-9, 0.5e-9, 20)
    t2, out2 = square(2e-9, 0.6e-9, 20)
    t = np.r_[t1, t1[-1] + 5e-9 + t2]
    out = np.r_[out1, out2]
    narrowest, at = modelrun.pulses(t, out)
    assert narrowest == pytest.approx(30.0, abs=0.5)
    assert at > t1[-1]


def test_pulses_need_edges():
    with pytest.raises(ValueError):
        modelrun.pulses(np.arange(10.0), np.zeros(10))


def test_bandwidth_of_a_first_order_decay():
    g = 0.2
    errors = 30.0 * (1 - g) ** np.arange(20)
    expected = 100.0 * np.log(1 / (1 - g)) / (2 * np.pi)
    assert modelrun.bandwidth_mhz(errors) == pytest.approx(expected, rel=1e-6)
    assert modelrun.bandwidth_mhz(-errors) == pytest.approx(expected, rel=1e-6)


def test_bandwidth_takes_the_slower_of_two_poles():
    k = np.arange(30)
    errors = 10 * 0.9 ** k - 20 * 0.3 ** k
    assert modelrun.bandwidth_mhz(errors) == pytest.approx(100 * np.log(1 / 0.9) / (2 * np.pi),
                                                           rel=1e-3)
    assert modelrun.bandwidth_mhz(-errors) == pytest.approx(100 * np.log(1 / 0.9) / (2 * np.pi),
                                                            rel=1e-3)
    errors = 10 * 0.6 ** k - 12 * 0.85 ** k
    assert modelrun.bandwidth_mhz(errors) == pytest.approx(100 * np.log(1 / 0.85) / (2 * np.pi),
                                                           rel=1e-2)


def test_bandwidth_of_the_plan_recursion_with_a_small_share():
    alpha, g = 0.37, 0.037
    poles = np.roots([1, -(2 - alpha - g), 1 - alpha])
    u, v, leads = 30.0, 0.0, []
    for _ in range(40):
        leads.append(alpha * u)
        u, v = (1 - alpha - g) * u - v, v + g * u
    expected = 100 * np.log(1 / max(poles)) / (2 * np.pi)
    assert modelrun.bandwidth_mhz(leads[1:]) == pytest.approx(expected, rel=2e-2)


def test_bandwidth_of_ringing_poles_uses_their_magnitude():
    p = 0.8 * np.exp(1j * 0.6)
    errors = np.real(10 * p ** np.arange(30))
    assert modelrun.bandwidth_mhz(errors) == pytest.approx(100 * np.log(1 / 0.8) / (2 * np.pi),
                                                           rel=1e-3)


def test_bandwidth_rejects_growth_and_short_runs():
    with pytest.raises(ValueError):
        modelrun.bandwidth_mhz(1.1 ** np.arange(20))
    with pytest.raises(ValueError):
        modelrun.bandwidth_mhz([1.0, 0.5, 0.25])
    with pytest.raises(ValueError):
        modelrun.bandwidth_mhz(np.zeros(20))


def test_crossing_of_a_falling_line():
    skews = np.array([-30, -10, 10, 30]) * 1e-12
    advance = -0.9 * (skews + 5e-12)
    at, slope = modelblocks.crossing(skews, advance, "advance")
    assert at == pytest.approx(-5e-12)
    assert slope == pytest.approx(-0.9)


def test_crossing_refuses_a_rising_line_or_two_crossings():
    skews = np.array([-30, -10, 10, 30]) * 1e-12
    with pytest.raises(SimulationError):
        modelblocks.crossing(skews, skews, "rising")
    with pytest.raises(SimulationError):
        modelblocks.crossing(skews, np.array([1.0, -1.0, 1.0, -1.0]), "twice")


def test_share_from_the_advancing_side_alone():
    skews = np.array([-250, -45, -30, -18, -9, 0, 10, 30]) * 1e-12
    advances = np.clip(0.2 * (-skews - 12e-12), 0, 40e-12)
    alpha, delay = modelblocks.share(skews, advances, 40e-12, 0.0)
    assert alpha == pytest.approx(0.2)
    assert delay == pytest.approx(12e-12)
    with pytest.raises(SimulationError):
        modelblocks.share(skews, np.zeros(len(skews)), 40e-12, 0.0)


def test_share_of_the_takeover_with_a_hold_off():
    # n0 = 0.85 (skew + 80 ps) + 0.15 x 280 ps, clipped to W early and the hold-off's end
    skews = np.array([-400, -200, -120, -90, -60, -30, 0, 40, 300]) * 1e-12
    n0 = np.clip(0.85 * (skews + 80e-12) + 0.15 * 280e-12, -40e-12, 280e-12)
    alpha, delay = modelblocks.share(skews, -n0, 40e-12, 280e-12, centre=-60e-12)
    assert alpha == pytest.approx(0.85)
    assert delay == pytest.approx(80e-12)
    _, short = modelblocks.share(skews, -n0, 40e-12, 140e-12, centre=-60e-12)
    assert short == pytest.approx(80e-12 + 0.15 * 140e-12 / 0.85)
    with pytest.raises(SimulationError):
        modelblocks.share(skews, n0, 40e-12, 280e-12)


def test_sampler_flips_fall_and_rise_once():
    rows = [{"advance": a * 1e-12, "won": a > 0, "early": a < -20} for a in (40, 20, 5, -5, -30)]
    assert modelblocks.flip(rows, "won") == pytest.approx(0.0)
    assert modelblocks.rise_flip(rows, "early") == pytest.approx(-17.5e-12)
    assert modelblocks.flip(rows, "early") is None
    assert modelblocks.flip([{"advance": 0.0}], "late") is None


def test_tuning_table_and_its_gain():
    levels = [0.45, 0.65, 0.75, 0.85, 0.95, 1.05, 1.25]
    frequencies = [800e6 * np.exp(1.5 * (v - 0.85)) for v in levels]
    tune_v, tune_r = modelblocks.tuning_table(0.85, levels, frequencies)
    assert tune_r[3] == pytest.approx(0.0, abs=1e-12)
    assert tune_r[0] == pytest.approx(-0.6)
    assert modelblocks.k_rel(tune_v, tune_r, 0.9) == pytest.approx(1.5)
    assert modelblocks.k_rel(tune_v, tune_r, 2.0) == pytest.approx(1.5)
    with pytest.raises(ValueError):
        modelblocks.tuning_table(0.85, [1.0, 0.5, 0.7], frequencies[:3])
    with pytest.raises(ValueError):
        modelblocks.tuning_table(0.85, levels, frequencies[::-1])


def test_band_fit_of_a_period_linear_in_the_code():
    bands = [0, 5, 10, 15]
    frequencies = [1 / (1.2e-9 + 0.1e-9 * b) for b in bands]
    (c0, c1, c2), miss = modelblocks.band_fit(bands, frequencies)
    assert c0 == pytest.approx(1.2e-9, rel=1e-6)
    assert c1 == pytest.approx(0.1e-9, rel=1e-6)
    assert miss < 1e-6
    (c0, c1, c2), _ = modelblocks.band_fit([0, 15], [1 / 1.2e-9, 1 / 2.7e-9])
    assert (c0, c1, c2) == pytest.approx((1.2e-9, 0.1e-9, 0.0))
    with pytest.raises(ValueError):
        modelblocks.band_fit([3], [1e9])


def test_start_tau_reproduces_the_first_edge():
    f, stop = 800e6, 0.35
    tau = modelblocks.start_tau(1.2e-9, f, stop)
    covered = f * (1.2e-9 - tau * (1 - np.exp(-1.2e-9 / tau)))
    assert covered == pytest.approx(1 - stop, rel=1e-6)


def test_reference_pwl_edges_and_order():
    points = reference_pwl([(1e-9, 1.0), (6e-9, 0.0)], 40e-12, 10e-9)
    assert points[1] == pytest.approx((0.98e-9, 0.0))
    assert points[2] == pytest.approx((1.02e-9, 1.0))
    assert points[-1][1] == 0.0
    with pytest.raises(ValueError):
        reference_pwl([(1e-9, 1.0), (1.01e-9, 0.0)], 40e-12, 10e-9)


def test_wrap_keeps_every_word():
    words = [f"w{k}=1" for k in range(100)]
    lines = wrap(words, "xm")
    assert all(len(line) <= 96 for line in lines)
    assert " ".join(lines).replace(" +", "").split()[1:] == words


def test_params_need_every_pump_code():
    params = Params(1.0, 1.0, 1.0, 1.0, [0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6], [0.0] * 7,
                    *([1.0] * 22))
    with pytest.raises(ValueError):
        params.instance()
    params.up, params.dn = [1e-6] * 32, [2e-6] * 32
    words = params.instance()
    assert "up31=1e-06" in words and "dn0=2e-06" in words and "vdd=1" in words


def raw_file(path, rows, names=("time", "v(out)")):
    header = ("Title: test\nDate: today\nPlotname: Transient Analysis\nFlags: real\n"
              f"No. Variables: {len(names)}\nNo. Points: {len(rows)}\nVariables:\n")
    header += "".join(f"\t{k}\t{name}\tvoltage\n" for k, name in enumerate(names))
    path.write_bytes(header.encode() + b"Binary:\n" + np.asarray(rows, "<f8").tobytes())


def test_read_raw_returns_columns(tmp_path):
    raw_file(tmp_path / "a.raw", [[0.0, 1.0], [1e-9, 0.5], [2e-9, 0.25]])
    data = read_raw(tmp_path / "a.raw")
    assert list(data["v(out)"]) == [1.0, 0.5, 0.25]
    assert data["time"][-1] == 2e-9


def test_read_raw_fails_on_short_missing_or_garbled_files(tmp_path):
    raw_file(tmp_path / "a.raw", [[0.0, 1.0], [1e-9, 0.5]])
    data = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "short.raw").write_bytes(data[:-8])
    with pytest.raises(SimulationError):
        read_raw(tmp_path / "short.raw")
    with pytest.raises(SimulationError):
        read_raw(tmp_path / "a.raw", ["v(vctrl)"])
    with pytest.raises(SimulationError):
        read_raw(tmp_path / "missing.raw")
    (tmp_path / "text.raw").write_text("Title: x\nValues:\n0 1\n")
    with pytest.raises(SimulationError):
        read_raw(tmp_path / "text.raw")


def test_scenario_reference_events():
    scenario = modelrun.Scenario("t", 8, "", [("loss", 30.0, 2.0), ("stuck", 40.0)], 42.0)
    transitions, stop, drift = scenario.reference()
    rises = np.array([t for t, level in transitions if level == 1.0])
    release = 200e-9
    assert not np.any((rises > release + 30.01e-6) & (rises < release + 32e-6))
    gaps = np.diff(rises[rises < release + 29e-6])
    step_at = release + modelrun.STEP_AT_US * 1e-6
    k = np.searchsorted(rises, step_at)
    assert rises[k] - rises[k - 1] == pytest.approx(10e-9 + modelrun.STEP_PS * 1e-12)
    assert np.allclose(gaps[:100], 10e-9)
    assert transitions[-1] == (pytest.approx(release + 40e-6), 1.0)
    assert drift is None


def test_reference_runs_split_regular_cycles_from_the_rest():
    from ledam.modeldeck import reference_runs
    period = 10e-9
    transitions = []
    for k in range(6):
        transitions += [(1e-9 + k * period, 1.0), (6e-9 + k * period, 0.0)]
    transitions += [(61.5e-9, 1.0), (66.5e-9, 0.0)]
    for k in range(5):
        transitions += [(71.5e-9 + k * period, 1.0), (76.5e-9 + k * period, 0.0)]
    transitions.append((130e-9, 1.0))
    runs, other = reference_runs(transitions, period)
    assert runs == [(pytest.approx(1e-9), pytest.approx(51e-9)),
                    (pytest.approx(61.5e-9), pytest.approx(111.5e-9))]
    assert other == [(130e-9, 1.0)]
    runs, other = reference_runs(transitions[:6], period)
    assert runs == [] and len(other) == 6
