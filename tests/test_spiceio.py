"""ngspice runs and outputs."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from ledam.measure import crossings
from ledam.spiceio import SimulationError, read_figures, read_wrdata, run_ngspice

CASES = Path(__file__).parent / "cases"
VECTORS = ["time", "v(out)", "v(in)", "i(v1)"]


def garbled_copy(tmp_path, line_number, replace):
    lines = (CASES / "rc_step.txt").read_text().splitlines()
    lines[line_number] = replace(lines[line_number])
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_wrdata_reads_stored_example():
    data = read_wrdata(CASES / "rc_step.txt", VECTORS)
    assert len(data["time"]) == 67
    assert data["time"][0] == 0.0 and data["time"][-1] == pytest.approx(5e-9)
    assert data["v(in)"][-1] == pytest.approx(1.8)
    assert data["i(v1)"][23] == pytest.approx(-1.71267796e-3)


def test_wrdata_names_match_any_case():
    data = read_wrdata(CASES / "rc_step.txt", ["V(OUT)"])
    assert list(data) == ["V(OUT)"]


def test_ngspice_run_matches_stored_example(tmp_path):
    shutil.copy(CASES / "rc_step.cir", tmp_path)
    log = run_ngspice("rc_step.cir", tmp_path, log="rc_step.log")
    assert (tmp_path / "rc_step.log").read_text() == log

    # Compare the fresh run with the stored file
    fresh = read_wrdata(tmp_path / "rc_step.txt", VECTORS)
    stored = read_wrdata(CASES / "rc_step.txt", VECTORS)
    for name in VECTORS:
        np.testing.assert_allclose(fresh[name], stored[name], rtol=1e-6, atol=1e-15)

    # Check ngspice's measure against the edge interpolation
    t_half = read_figures(log, ["t_half"])["t_half"]
    assert t_half == pytest.approx(1.744214e-9, rel=1e-6)
    edges = crossings(fresh["time"], fresh["v(out)"], 0.9, "rise")
    assert edges == pytest.approx([t_half], rel=1e-5)


def test_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(SimulationError, match="not found"):
        read_wrdata(tmp_path / "absent.txt", ["time"])


def test_wrdata_empty_or_header_only_fails(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    header_only = tmp_path / "header.txt"
    header_only.write_text(" time v(out) \n\n")
    for path in (empty, header_only):
        with pytest.raises(SimulationError, match="no data rows"):
            read_wrdata(path, ["time"])


def test_wrdata_missing_vector_fails():
    with pytest.raises(SimulationError, match="v\\(vdd\\) not in the header"):
        read_wrdata(CASES / "rc_step.txt", ["time", "v(vdd)"])


def test_wrdata_truncated_row_fails(tmp_path):
    path = garbled_copy(tmp_path, 40, lambda line: line.rsplit(None, 1)[0])
    with pytest.raises(SimulationError, match="line 41 has 3 fields"):
        read_wrdata(path, ["time"])


def test_wrdata_nan_fails(tmp_path):
    path = garbled_copy(tmp_path, 30, lambda line: line.replace(line.split()[1], "nan"))
    with pytest.raises(SimulationError, match="line 31 has a non-finite"):
        read_wrdata(path, ["time"])


def test_wrdata_unparsable_number_fails(tmp_path):
    path = garbled_copy(tmp_path, 12, lambda line: line.replace("e-", "x-", 1))
    with pytest.raises(SimulationError, match="line 13 has an unparsable"):
        read_wrdata(path, ["time"])


def test_figures_read_print_meas_and_echo_lines():
    text = "t_rise               =  1.234e-09\nvavg = 6.6e-01 from= 1e-09 to= 4e-09\ngain=3\n"
    figures = read_figures(text, ["t_rise", "vavg", "gain"])
    assert figures == {"t_rise": 1.234e-9, "vavg": 0.66, "gain": 3.0}


def test_figures_failed_measure_fails():
    log = (CASES / "rc_failed_meas.log").read_text()
    assert read_figures(log, ["t_half"]) == {"t_half": 1.744214e-9}
    with pytest.raises(SimulationError, match="measure t_over failed"):
        read_figures(log, ["t_half", "t_over"])


def test_figures_failed_measure_fails_despite_old_value():
    text = "Error: measure  t_over  when(WHEN) : out of interval\nt_over = 1e-09\n"
    with pytest.raises(SimulationError, match="t_over failed"):
        read_figures(text, ["t_over"])


def test_figures_missing_or_garbled_fails():
    text = "t_rise = 1e-9\nt_fall = nan\nduty = 0.5x\n"
    with pytest.raises(SimulationError, match="run.log: figure t_delay missing"):
        read_figures(text, ["t_rise", "t_delay"], source="run.log")
    for name in ("t_fall", "duty"):
        with pytest.raises(SimulationError, match=f"figure {name} has value"):
            read_figures(text, [name])


def test_ngspice_missing_deck_fails(tmp_path):
    with pytest.raises(SimulationError, match="absent.cir: deck not found"):
        run_ngspice("absent.cir", tmp_path)


def test_ngspice_failed_measure_fails(tmp_path):
    shutil.copy(CASES / "rc_failed_meas.cir", tmp_path)
    with pytest.raises(SimulationError, match="Error: measure  t_over"):
        run_ngspice("rc_failed_meas.cir", tmp_path, log="run.log")
    assert "t_half" in (tmp_path / "run.log").read_text()


def test_ngspice_bad_netlist_fails(tmp_path):
    (tmp_path / "bad.cir").write_text("unknown subcircuit\nx1 a 0 nosuch\nr1 a 0 1k\n"
                                      ".tran 1n 10n\n.end\n")
    with pytest.raises(SimulationError, match="bad.cir: ngspice exited with status 1"):
        run_ngspice("bad.cir", tmp_path)


@pytest.mark.parametrize("message", ["doAnalyses: TRAN:  Timestep too small; time = 1e-9",
                                     "tran simulation(s) aborted"])
def test_ngspice_abort_in_log_fails(tmp_path, message):
    (tmp_path / "abort.cir").write_text(
        f"abort message in the log\nr1 a 0 1k\n.control\nset num_threads=1\nop\n"
        f"echo \"{message}\"\n.endc\n.end\n")
    with pytest.raises(SimulationError, match="abort.cir: log line"):
        run_ngspice("abort.cir", tmp_path)
