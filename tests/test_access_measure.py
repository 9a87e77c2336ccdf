import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "crossings"
sys.path.insert(0, str(ROOT / "scripts"))

import gen_benches  # noqa: E402


def measure(tmp_path, case, before, after):
    """The access deck's output measure on two Q pins of a case, from the clock edge at 1.05 ns, in a
    window from 0.75 to 9 ns: access in ns, crossing failures, and ngspice's output."""
    lines = ["output crossings", f".include {CASES / case}", ".control", "tran 10p 10n",
             "let h = 0.6", "let access = 0", "let tk = 0.75n", "let tend = 9n",
             "meas tran clk0 when v(clk)=$&h rise=1 td=$&tk",
             "let crossing_fails = 0",
             *gen_benches.output_crossings(0, before, after, bits=2),
             "let access_ns = access*1e9", "echo access_ns = $&access_ns", "echo crossing_fails = $&crossing_fails",
             ".endc", ".end", ""]
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    access = re.search(r"^access_ns = (\S+)$", output, re.M)
    fails = re.search(r"^crossing_fails = (\S+)$", output, re.M)
    return (float(access.group(1)) if access else None, float(fails.group(1)) if fails else None, output)


def test_single_crossings_give_the_later_q(tmp_path):
    # q0 rises at 3.05 ns and q1 falls at 2.55 ns, both from the edge at 1.05 ns.
    access, fails, output = measure(tmp_path, "single.cir", 0b10, 0b01)
    assert access == pytest.approx(2.0, abs=0.01) and fails == 0, output


def test_the_later_q_wins_in_either_order(tmp_path):
    access, fails, output = measure(tmp_path, "swapped.cir", 0b10, 0b01)
    assert access == pytest.approx(2.0, abs=0.01) and fails == 0, output


def test_a_q_that_crosses_three_times_gives_its_last_crossing_and_is_counted(tmp_path):
    # The first crossing would read 1.0 ns, the last reads 2.5 ns.
    access, fails, output = measure(tmp_path, "three.cir", 0b10, 0b01)
    assert access == pytest.approx(2.5, abs=0.01) and fails == 1, output


def test_the_access_deck_prints_no_access_after_a_crossing_failure():
    deck = gen_benches.access_deck()
    assert "if q_fails + pulse_fails + $stimulus_fails + $crossing_fails eq 0" in deck
    assert deck.index("echo \"crossing_fails = $crossing_fails\"") < deck.index("echo \"access_ns = $access_ns\"")


def test_a_still_q_that_glitches_through_half_the_supply_is_counted(tmp_path):
    access, fails, output = measure(tmp_path, "still_glitch.cir", 0b00, 0b01)
    assert access == pytest.approx(2.0, abs=0.01) and fails == 1, output


def test_a_still_q_that_stays_under_half_the_supply_is_not_counted(tmp_path):
    access, fails, output = measure(tmp_path, "still_bump.cir", 0b00, 0b01)
    assert access == pytest.approx(2.0, abs=0.01) and fails == 0, output


def test_a_toggling_q_that_never_crosses_is_counted(tmp_path):
    access, fails, output = measure(tmp_path, "never.cir", 0b10, 0b01)
    assert fails == 1 and "out of interval" in output, output


def test_a_missing_case_fails(tmp_path):
    access, fails, output = measure(tmp_path, "absent.cir", 0b10, 0b01)
    assert access is None or re.search(r"error|could not", output, re.I), output
