from pathlib import Path

import pytest

from tools import seq_rtl
from tools.seq_rtl import BenchError, read_figure

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# KNOWN ANSWERS
def test_a_clean_bench_reads_zero():
    value, items = read_figure(case("seq_bench_clean.txt"), "failures", "FAIL ")
    assert value == 0
    assert items == []


def test_every_failure_line_is_counted():
    value, items = read_figure(case("seq_bench_failures.txt"), "failures", "FAIL ")
    assert value == 3
    assert items[1] == "FAIL 25625.0 ns E32: ha and va overlap on stage A bottom plates"


def test_unknown_outputs_are_read_with_their_lines():
    value, items = read_figure(case("seq_reset_unknown.txt"), "unknown_outputs", "UNKNOWN ")
    assert value == 2
    assert items[0] == "UNKNOWN with EN low: ready is x"


def test_a_figure_is_not_read_under_the_other_name():
    with pytest.raises(BenchError):
        read_figure(case("seq_bench_clean.txt"), "unknown_outputs", "UNKNOWN ")


# BAD OUTPUT
@pytest.mark.parametrize("name", [
    "seq_bench_no_figure.txt",
    "seq_bench_garbled.txt",
    "seq_bench_miscount.txt",
    "seq_bench_not_last.txt",
    "seq_bench_twice.txt",
    "seq_bench_no_checks.txt",
])
def test_bad_bench_output_fails(name):
    with pytest.raises(BenchError):
        read_figure(case(name), "failures", "FAIL ")


def test_a_reset_test_that_starts_known_gives_no_figure():
    with pytest.raises(BenchError):
        read_figure(case("seq_reset_known_at_start.txt"), "unknown_outputs", "UNKNOWN ")


def test_empty_output_fails():
    with pytest.raises(BenchError):
        read_figure("", "failures", "FAIL ")


# FAILED RUNS
def test_missing_icarus_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(seq_rtl.shutil, "which", lambda name: None)
    with pytest.raises(BenchError):
        seq_rtl.run_bench("alcove_seq_tb", seq_rtl.DESIGN,
                          seq_rtl.TESTBENCHES / "alcove_seq_tb.sv", tmp_path)


def test_a_compile_error_fails(tmp_path):
    with pytest.raises(BenchError):
        seq_rtl.run_bench("alcove_seq_broken_tb", seq_rtl.DESIGN, CASES / "seq_broken_tb.sv", tmp_path)


def test_a_crash_after_the_figure_fails(tmp_path):
    with pytest.raises(BenchError):
        seq_rtl.run_bench("alcove_seq_fatal_tb", seq_rtl.DESIGN, CASES / "seq_fatal_tb.sv", tmp_path)


def test_a_failed_bench_prints_no_figure(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(seq_rtl, "DESIGN", tmp_path / "missing.sv")
    assert seq_rtl.main() != 0
    assert "=" not in capsys.readouterr().out
