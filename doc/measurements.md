# Measurements

The benches reduce ngspice output to figures with three modules of the `ledam` package. `ledam.spiceio` runs ngspice and reads what it writes, `ledam.measure` turns edge times and supply currents into loop figures, and `ledam.tuning` turns the ring's tuning curves into range figures. A function that cannot measure a figure raises an exception instead of returning a value, so a bench that calls it fails.

Times go in as seconds, currents as amperes and voltages as volts. The figures come out in the units of the table below.

| Figure | Function | Unit |
|---|---|---|
| static error e_k | `static_errors(out_edges, ref_edges, n)` | s |
| `lock_error_ps` | `lock_error_ps(out_edges, ref_edges, n, cycles=10)` | ps |
| `spur_dbc` | `spur_dbc(out_edges, ref_edges, n, cycles=10)` | dBc |
| `power_mw` | `supply_power_mw(t, i_source, v_supply, t_start, t_stop)` | mW |
| window lead | `lead_pct(lead_edges, target_edges, period)` | % of period |
| `f_min_mhz`, `f_max_mhz` | `range_figures(curves, f_low=600.0, f_high=800.0, vmid=None)` | MHz |
| `overlap_pct`, `band_step_pct` | `range_figures` | % |

## Running ngspice

You run a deck with `run_ngspice(deck, cwd, log=None)`. It calls `ngspice -b` on the deck in `cwd` and returns the log, which it also writes to `log` when you give one. Relative paths are taken from `cwd`. The deck must set `num_threads=1` in its `.control` block, and the environment of the run also limits OpenMP to one thread.

The run raises `SimulationError` when any of the following holds:

- the deck does not exist,
- ngspice exits with a non-zero status,
- a log line starts with `Error` (a failed `meas` prints such a line),
- a log line contains `simulation(s) aborted` or `doAnalyses: TRAN:  Timestep too small`.

The message names the deck and quotes the log line that failed, if any.

## Reading waveforms and figures

Write waveforms with `wrdata` after `set wr_singlescale` and `set wr_vecnames`. The file then contains one header line with the vector names (`time v(out) i(v1)`) and one row of numbers for every time point. `read_wrdata(path, names)` returns the named columns as numpy arrays. Names match regardless of case, as in ngspice. It raises `SimulationError` on a missing or empty file, on a name that is absent from the header or appears in it twice, on a row whose length differs from the header, and on a number that cannot be parsed or is not finite.

`read_figures(text, names)` reads scalar figures from lines of the form `name = number`, as `print`, `meas` and `echo` give them. Spaces around the equals sign are free, and text after the number (the `from=` and `to=` of an `avg` measure) is ignored. When a name appears more than once, the last value is returned. It raises `SimulationError` when a name is missing, when any of its lines holds an unparsable or non-finite value, or when the text reports a failed measure of that name. Note that ngspice keeps the old value of a failed `meas`, so a value printed after a failure is never used. Pass `source=` with the log's file name to have it named in the message.

## Edges

`crossings(t, v, level, edge)` returns the times at which `v` crosses `level` on a `"rise"` or `"fall"` edge. Each time is interpolated linearly between the two samples around the crossing. A sample that lies exactly on the level is counted once, on the edge that arrives at it. Fewer than two samples, or `t` and `v` of different lengths, raise `ValueError`.

## Static error and lock error

The loop figures are taken from the output edges of one polarity (the raced edge) and the reference edges that inject. The edges are split into reference cycles at boundaries

    b_k = r_k + d - T_out / 2

where r_k is reference edge k, T_out is the median output period and d is the median delay from a reference edge to the next output edge, taken over the reference edges that fall while the output runs. In lock the injected edge follows each boundary by half an output period, so no output edge lies near a boundary.

A cycle is complete when an output edge lies before b_k and another at or after b_k+1. For a complete cycle with c_k output edges in [b_k, b_k+1), the periods between those edges and the first edge of the next cycle give

    e_k = N * median(periods) - (b_k+1 - b_k)

The median is the ring's natural period, because only one period in a cycle is changed by injection. The error is positive when the ring is late. Its natural period is then too long, the reference edge comes before the ring's own edge, and the injected period is the short one. The error is negative when the ring is early and the reference edge never wins. A cycle that contains no output edge uses the gap around it, so a stalled ring gives a large positive error. `static_errors` returns the arrays (e_k, c_k) for the complete cycles in order.

`lock_error_ps` is the largest of max(|e_k|, |c_k - N| T_ref / N) over the last `cycles` complete cycles, in ps, with T_ref the median reference period. A missing or extra edge therefore counts as at least one output period. Fewer complete cycles than `cycles` raise `ValueError`.

## Reference spur

`spur_dbc` uses the output edges of the last `cycles` complete cycles, which must be exactly M = cycles × N edges. A straight line is fitted by least squares to the edge time against its index j, and the residuals x_j give the component at the reference frequency

    X = (2 / M) * sum_j x_j * exp(-2 pi i j / N)

The phase amplitude is beta = 2 pi f_out |X|, with f_out = N / T_ref and T_ref the mean reference period of those cycles. The spur is 20 log10(beta / 2), the level of each narrowband sideband relative to the carrier. Any other edge count raises `ValueError`.

You can check a bench against two patterns. A continuous 10 ps peak-to-peak sawtooth of edge time at 800 MHz gives -41.9 dBc. A locked ring at N = 8 with a 10 ps static error gives -41.8 dBc over 10 cycles. Its edges fall 1.25 ps further behind an ideal grid at every period until the injected edge pulls them back, and the line fit removes about 1% of this sampled sawtooth.

## Supply power

`supply_power_mw` is the mean power that a supply delivers over [t_start, t_stop]

    P = -(1 / (t_stop - t_start)) * integral of v_supply * i_source dt

with the integral taken by the trapezoidal rule and the current interpolated linearly at both ends of the window. `i_source` is the ngspice branch current of the supply's voltage source, which is positive into its + terminal, so a supply that delivers power has a negative current and a positive P. `v_supply` can be a number or a waveform on the same time points. A window that is empty or not inside the data raises `ValueError`.

## Window lead

`lead_pct` gives, for each target edge, the time by which the latest lead edge at or before it comes ahead of it, as a percentage of `period` (for example the opening of `sel` ahead of the rising edge of `fb`). Only a lead edge within half a period before the target counts. A target edge without one raises `ValueError`.

## Tuning range

The ring bench gives one tuning curve for each band code, a list of `(vctrl, f_mhz)` points over the fine range, with code 0 the fastest band. `band_span(curve)` returns the lowest and highest frequency of a band. `range_figures` computes the figures below.

| Figure | Definition |
|---|---|
| `f_min_mhz` | lowest frequency that any band reaches |
| `f_max_mhz` | highest frequency that any band reaches |
| `overlap_pct` | least overlap of adjacent bands b and b+1, 100 (min(high) - max(low)) / (narrower span), over the pairs whose spans both reach into [f_low, f_high]. A gap is negative |
| `overlap_pair` | codes (b, b+1) of that pair |
| `band_step_pct` | largest step between adjacent bands, 100 abs(f_b - f_b+1) / min(f_b, f_b+1), over every adjacent pair |
| `step_pair` | codes (b, b+1) of that pair |

For the step, f_b is the frequency of the point whose `vctrl` is nearest `vmid`, or the centre of the band's span when `vmid` is None. Adjacent means consecutive codes that are both present. `ValueError` is raised for a band with fewer than two points, a non-positive or non-finite frequency, a band whose frequency does not change over its points, and a set of bands in which no adjacent pair reaches into [f_low, f_high].

## Tests

The tests build their edge patterns and tuning curves in the test code, each with a known answer and with the worst case placed first in one test and last in another. tests/cases contains a small RC deck, its wrdata file and the log of a deck whose measure fails, all written by ngspice-45. The spiceio tests run ngspice on those decks and compare the fresh output with the stored file. Run them with

    .venv/bin/python -m pytest -q tests/test_spiceio.py tests/test_measure.py tests/test_tuning.py
