from pathlib import Path

import pytest

from ledam import logicbench
from ledam.logicbench import BenchError, parse_case, parse_reset

CASES = Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


def test_passing_case_gives_its_counts():
    assert parse_case(read("logic_lock_pass.log"), "lock_n8_a") == (17, 0, [])


def test_failing_case_keeps_its_message():
    checks, failures, messages = parse_case(read("logic_lock_fail.log"), "lock_n8_c")
    assert (checks, failures) == (17, 1)
    assert messages == ["holds lock for 10 us (at 30.880 us)"]


def test_log_of_another_case_is_refused():
    with pytest.raises(BenchError):
        parse_case(read("logic_lock_pass.log"), "lock_n8_c")


def test_crash_without_result_fails():
    with pytest.raises(BenchError, match="no result"):
        parse_case(read("logic_crash.log"), "reflost_gain")


def test_garbled_result_line_fails():
    with pytest.raises(BenchError, match="unparsed"):
        parse_case(read("logic_garbled.log"), "div_50")


def test_fewer_failures_than_messages_fails():
    text = read("logic_lock_fail.log").replace("failures = 1", "failures = 0")
    with pytest.raises(BenchError):
        parse_case(text, "lock_n8_c")


def test_failure_line_of_another_case_fails():
    text = read("logic_lock_fail.log").replace("FAIL lock_n8_c", "FAIL lock_n8_b")
    with pytest.raises(BenchError):
        parse_case(text, "lock_n8_c")


def test_reset_count_is_read():
    assert parse_reset(read("reset_pass.log")) == 0
    assert parse_reset("unknown_outputs = 7\n") == 7


def test_reset_log_with_two_counts_fails():
    with pytest.raises(BenchError):
        parse_reset(read("reset_twice.log"))


def test_reset_log_without_count_fails():
    with pytest.raises(BenchError):
        parse_reset("  in reset: 0 unknown output bits\n")


def test_reset_log_with_stray_line_fails():
    with pytest.raises(BenchError):
        parse_reset("unknown_outputs = 0\nsegmentation fault\n")


def test_missing_simulator_fails(monkeypatch):
    monkeypatch.setattr(logicbench.shutil, "which", lambda name: None)
    with pytest.raises(BenchError, match="not installed"):
        logicbench.tool("iverilog")


def test_unknown_case_is_refused(capsys):
    assert logicbench.main(["logic", "lock_n9"]) == 1
    assert "unknown cases" in capsys.readouterr().err


def test_every_case_is_in_the_bench():
    bench = (logicbench.LOGIC / "ledam_tb.sv").read_text()
    for name in logicbench.CASES:
        assert f'case_name == "{name}"' in bench


def test_bench_without_simulator_prints_no_figure(monkeypatch, capsys):
    monkeypatch.setattr(logicbench.shutil, "which", lambda name: None)
    assert logicbench.main(["logic", "div_50"]) == 1
    assert "failures =" not in capsys.readouterr().out
