import pathlib
import subprocess
import sys

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "scripts" / "kit_cells.py"
CASES = pathlib.Path(__file__).resolve().parent / "cases"


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def test_stub_takes_port_order_from_spice_and_directions_from_liberty(tmp_path):
    out = tmp_path / "cells.v"
    result = run(CASES / "two_cells.spice", CASES / "two_cells.lib", out)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert "module nokit_nand2 (Y, B, A, VDD, VSS);" in text
    assert "  output Y;" in text and "  input B;" in text
    assert "module nokit_latch (Q, GATE, D, VDD, VSS);" in text
    assert "  input VSS;" in text


def test_missing_input_fails(tmp_path):
    result = run(CASES / "absent.spice", CASES / "two_cells.lib", tmp_path / "cells.v")
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_garbled_liberty_fails(tmp_path):
    result = run(CASES / "two_cells.spice", CASES / "garbled.lib", tmp_path / "cells.v")
    assert result.returncode != 0
    assert "no cell" in result.stderr
