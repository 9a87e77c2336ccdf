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


# The clock edge is at 1.05 ns. In single.cir q0 rises at 3.05 ns and q1 falls at 2.55 ns, and
# swapped.cir has the two the other way round. In three.cir q0's first crossing would read 1.0 ns
# and its last reads 2.5 ns. In the still cases q1 should stay low.
@pytest.mark.parametrize("case, before, access_ns, crossing_fails", [
    ("single.cir", 0b10, 2.0, 0),
    ("swapped.cir", 0b10, 2.0, 0),
    ("three.cir", 0b10, 2.5, 1),
    ("still_glitch.cir", 0b00, 2.0, 1),
    ("still_bump.cir", 0b00, 2.0, 0),
], ids=["later_q_wins", "later_q_wins_swapped", "three_crossings_give_the_last_and_count",
        "still_q_through_half_supply_counts", "still_q_under_half_supply_does_not_count"])
def test_output_crossings(tmp_path, case, before, access_ns, crossing_fails):
    access, fails, output = measure(tmp_path, case, before, 0b01)
    assert access == pytest.approx(access_ns, abs=0.01) and fails == crossing_fails, output


def test_the_access_deck_prints_no_access_after_a_crossing_failure():
    deck = gen_benches.access_deck()
    assert "if q_fails + pulse_fails + $stimulus_fails + $crossing_fails eq 0" in deck
    assert deck.index("echo \"crossing_fails = $crossing_fails\"") < deck.index("echo \"access_ns = $access_ns\"")


def test_a_toggling_q_that_never_crosses_is_counted(tmp_path):
    access, fails, output = measure(tmp_path, "never.cir", 0b10, 0b01)
    assert fails == 1 and "out of interval" in output, output


def test_a_missing_case_fails(tmp_path):
    access, fails, output = measure(tmp_path, "absent.cir", 0b10, 0b01)
    assert access is None or re.search(r"error|could not", output, re.I), output
