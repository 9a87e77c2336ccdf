import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def search(folder, offset):
    """Runs the yield bench's offset search in ngspice with each trial decided by a given offset in
    place of the latch: the bracket in mV and the number of trials, or ngspice's output if the search
    printed no bracket."""
    deck = (ROOT / "benches" / "yield.sp").read_text()
    block = deck[deck.index("* OFFSET SEARCH"):deck.index("* MARGIN")]
    trial = block[block.index("  if x gt 0\n"):block.index("  destroy all\n") + len("  destroy all\n")]
    block = block.replace(trial, '  let below = x lt true\n  set below = "$&below"\n')
    block = "\n".join(line for line in block.splitlines() if not line.lstrip().startswith(("alter ", "option ")))
    lines = ["offset search", ".control", f"let true = {offset}", "let reference = 0", "let resolution = 2e-3",
             "let tmax = 0.5n", 'set tsae0 = "3n"', 'set vfull = "0.9"', block,
             "let lo_mv = 1000*xlo", "let hi_mv = 1000*xhi", "echo bracket = $&lo_mv $&hi_mv $&trials", ".endc", ".end", ""]
    path = folder / "search.sp"
    path.write_text("\n".join(lines))
    # The deck has no circuit, so ngspice ends with an error after the control block; the output tells.
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=60)
    found = re.search(r"^bracket = (\S+) (\S+) (\S+)$", result.stdout, re.M)
    if not found:
        return None, result.stdout
    low, high, trials = (float(value) for value in found.groups())
    return (low, high), int(trials)


@pytest.mark.parametrize("offset, trials", [
    (0.4e-3, 6), (30.1e-3, 6), (-51.3e-3, 6), (62.5e-3, 7), (-63.9e-3, 7), (64.1e-3, 14), (-110.6e-3, 14),
    (254.0e-3, 14),
])
def test_search_brackets_the_offset_from_its_conservative_side(tmp_path, offset, trials):
    (low, high), count = search(tmp_path, offset)
    assert low < 1000*offset < high
    assert high - low <= 2.0 + 1e-9
    assert count == trials


@pytest.mark.parametrize("offset", [255.9e-3, -256.5e-3, 0.4])
def test_an_offset_beyond_the_interval_fails_the_sample(tmp_path, offset):
    bracket, output = search(tmp_path, offset)
    assert bracket is None
    assert "offset outside the search interval" in output
