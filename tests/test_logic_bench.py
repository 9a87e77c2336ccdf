import importlib.util
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("logic_bench_script", ROOT / "scripts" / "logic_bench.py")
logic_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic_bench)


def test_summary_gives_its_counts():
    log = "FAIL at 12.000 ns: cycle 3 (read word 2): Q is 0000, expected 5555\n" \
          "logic bench: 262 cycles, 530 checks, 1 failures\n"
    assert logic_bench.summary(log) == (262, 530, 1)


@pytest.mark.parametrize("log", ["", "FAIL at 3.000 ns: Q is xxxx after reset\n",
                                 "logic bench: 262 cycles, 530 checks, 0 failures\n" * 2])
def test_missing_or_repeated_summary_fails(log):
    with pytest.raises(logic_bench.BenchError, match="summary"):
        logic_bench.summary(log)


def test_bench_that_checks_nothing_fails():
    with pytest.raises(logic_bench.BenchError, match="0 checks"):
        logic_bench.summary("logic bench: 262 cycles, 0 checks, 0 failures\n")


def test_more_failures_than_checks_fails():
    with pytest.raises(logic_bench.BenchError, match="failures in"):
        logic_bench.summary("logic bench: 2 cycles, 4 checks, 5 failures\n")


def test_bench_that_does_not_compile_fails(tmp_path, monkeypatch, capsys):
    broken = tmp_path / "broken_tb.sv"
    broken.write_text("module broken_tb;\n  initial begin\nendmodule\n")
    monkeypatch.setattr(logic_bench, "BENCH", broken)
    monkeypatch.setattr(sys, "argv", ["logic_bench.py", "--work", str(tmp_path / "run")])
    assert logic_bench.main() == 1
    assert "failures =" not in capsys.readouterr().out
