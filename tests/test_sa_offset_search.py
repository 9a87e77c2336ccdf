import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def search(folder, offset):
    """Runs the sa_offset bench's bisection in ngspice with each trial decided by a given offset in
    place of the latch: the printed offset in mV and the number of trials, or ngspice's output if the
    search printed no offset."""
    deck = (ROOT / "benches" / "sa_offset.sp").read_text()
    block = deck[deck.index("* OFFSET SEARCH"):deck.index("* READ 30 MV PAST THE OFFSET")]
    trial = block[block.index("  if x gt 0\n"):block.index("  destroy all\n") + len("  destroy all\n")]
    block = block.replace(trial, '  let above = x gt true\n  set above = "$&above"\n')
    lines = ["offset search", ".control", f"let true = {offset}", block,
             "echo result = $&offset_mv $&trials", ".endc", ".end", ""]
    path = folder / "search.sp"
    path.write_text("\n".join(lines))
    # The deck has no circuit, so ngspice ends with an error after the control block; the output tells.
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=60)
    found = re.search(r"^result = (\S+) (\S+)$", result.stdout, re.M)
    if not found:
        return None, result.stdout
    return float(found[1]), int(float(found[2]))


@pytest.mark.parametrize("offset, trials", [
    (0.3e-3, 6), (9.8e-3, 6), (-21.4e-3, 6), (-0.2e-3, 6), (63.6e-3, 7), (-62.7e-3, 7),
])
def test_search_lands_within_a_millivolt(tmp_path, offset, trials):
    found, count = search(tmp_path, offset)
    assert abs(found - 1000 * offset) <= 1.0 + 1e-9
    assert count == trials


@pytest.mark.parametrize("offset", [64.4e-3, -64.2e-3, 0.2, -0.5])
def test_an_offset_beyond_the_interval_fails_the_sample(tmp_path, offset):
    found, output = search(tmp_path, offset)
    assert found is None
    assert "offset outside the search interval" in output
