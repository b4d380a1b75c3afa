from pathlib import Path

import pytest

from altcor import logic


BENCH_PASSED = """checks = 649
failures = 0
tests/logic/sequencer_tb.sv:216: $finish called at 125100000 (1ps)
"""

BENCH_FAILED = """FAIL normal release, clk low, 7301.0 ns: after edge 37: ready 1, model 0
FAIL normal release, clk low, 8100.0 ns: ready rose on edge 31, expected 32
checks = 649
failures = 2
"""

RESET_PASSED = "samples = 3136\nunknown_outputs = 0\n"


# BENCH

def test_bench_passed():
    assert logic.bench_failures(BENCH_PASSED) == 0


def test_bench_failures_counted():
    assert logic.bench_failures(BENCH_FAILED) == 2


def test_bench_count_must_match_the_listed_failures():
    with pytest.raises(logic.LogicError, match="lists 2 failures and counts 0"):
        logic.bench_failures(BENCH_FAILED.replace("failures = 2", "failures = 0"))


def test_bench_that_checked_nothing_fails():
    with pytest.raises(logic.LogicError, match="no checks"):
        logic.bench_failures("checks = 0\nfailures = 0\n")


def test_bench_stopped_by_the_watchdog_fails():
    with pytest.raises(logic.LogicError, match="no 'checks = N' line"):
        logic.bench_failures("FAIL watchdog: the bench did not finish\n")


def test_garbled_count_fails():
    with pytest.raises(logic.LogicError, match="not a count"):
        logic.bench_failures("checks = 649\nfailures = x\n")
    with pytest.raises(logic.LogicError, match="not a count"):
        logic.bench_failures("checks = 649\nfailures = -1\n")


def test_repeated_count_fails():
    with pytest.raises(logic.LogicError, match="2 'failures' lines"):
        logic.bench_failures(BENCH_PASSED + "failures = 0\n")


def test_empty_output_fails():
    with pytest.raises(logic.LogicError):
        logic.bench_failures("")


# RESET TEST

def test_reset_passed():
    assert logic.reset_unknowns(RESET_PASSED) == 0


def test_reset_unknowns_counted():
    assert logic.reset_unknowns("UNKNOWN ready x\nsamples = 3136\nunknown_outputs = 17\n") == 17


def test_reset_without_samples_fails():
    with pytest.raises(logic.LogicError, match="no samples"):
        logic.reset_unknowns("samples = 0\nunknown_outputs = 0\n")


def test_reset_missing_figure_fails():
    with pytest.raises(logic.LogicError, match="no 'unknown_outputs = N' line"):
        logic.reset_unknowns("samples = 3136\n")


def test_reset_more_unknowns_than_samples_fails():
    with pytest.raises(logic.LogicError, match="unknown outputs in"):
        logic.reset_unknowns("samples = 3\nunknown_outputs = 4\n")


# SIMULATION

def test_missing_simulator_fails(tmp_path, monkeypatch):
    def no_such_tool(*args, **kwargs):
        raise FileNotFoundError

    monkeypatch.setattr(logic.subprocess, "run", no_such_tool)
    with pytest.raises(logic.LogicError, match="not installed"):
        logic.simulate("sequencer_tb", ["rtl/sequencer.sv"], tmp_path)


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; logic a = ; endmodule\n")
    with pytest.raises(logic.LogicError, match="iverilog exited"):
        logic.simulate("broken", [str(broken)], tmp_path)


def test_main_prints_both_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(Path(__file__).resolve().parents[1])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main([]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed == ["failures = 0", "unknown_outputs = 0"]
