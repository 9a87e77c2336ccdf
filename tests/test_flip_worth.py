import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import flip_worth  # noqa: E402
import gen_trace  # noqa: E402


# TRACE

def test_trace_is_the_same_for_the_same_seed():
    first = [access.line() for access in gen_trace.generate(7, 5000)]
    again = [access.line() for access in gen_trace.generate(7, 5000)]
    other = [access.line() for access in gen_trace.generate(8, 5000)]
    assert first == again and first != other


def test_trace_clears_every_register_first_and_stays_in_range():
    trace = gen_trace.generate(accesses=20000)
    assert [(access.write, access.address, access.data) for access in trace[:16]] == [(True, word, 0) for word in range(16)]
    assert all(0 <= access.address < 16 and 0 <= access.data & 0xFFFF == access.data for access in trace if access.write)


def test_trace_writes_about_a_third_of_its_accesses():
    trace = gen_trace.generate(accesses=50000)
    assert len(trace) >= 50000
    assert 0.3 < sum(access.write for access in trace) / len(trace) < 0.45


def test_trace_lines_hold_the_flag_address_and_data_in_hex():
    assert gen_trace.Access(True, 10, -5).line() == "1 a fffb"
    assert gen_trace.Access(False, 3).line() == "0 3 0000"


# COUNTS

def test_flip_bit_inverts_the_other_fifteen():
    assert flip_worth.coded(0x0004) == 0xFFFF
    assert flip_worth.coded(0x5555) == 0xAAAE
    assert flip_worth.coded(0x1230) == 0x1230


def test_count_holds_each_image_until_the_next_write():
    # Word 0 stores 0xFFFF for cycles 0 to 9 and 0x0000 for cycles 10 to 19.
    trace = [(True, 0, 0x0004)] + [(False, 0, 0)] * 9 + [(True, 0, 0x0000)] + [(False, 0, 0)] * 9
    cycles, ones = flip_worth.count(trace)
    assert cycles[:16] == [20] * 16
    assert ones["flipped"][:16] == [10] * 16
    assert ones["plain"][:16] == [0, 0, 10] + [0] * 13
    assert cycles[16:] == [0] * 240


def test_count_starts_a_word_at_its_first_write():
    trace = [(False, 1, 0)] * 5 + [(True, 1, 0x0001)] + [(False, 1, 0)] * 4
    cycles, ones = flip_worth.count(trace)
    assert cycles[16] == 5 and ones["plain"][16] == 5 and ones["flipped"][16] == 5 and ones["plain"][17] == 0


def test_worst_is_the_share_farthest_from_one_half_in_either_order():
    assert flip_worth.worst([0.2, 0.9]) == (1, 0.9)
    assert flip_worth.worst([0.9, 0.2]) == (0, 0.9)
    assert flip_worth.worst([0.45, 0.1, 0.6]) == (1, 0.1)
    assert flip_worth.worst([0.4, 0.6]) == (0, 0.4)


def test_shares_need_every_cell_written():
    assert flip_worth.shares([4, 8], [1, 6]) == [0.25, 0.75]
    with pytest.raises(ValueError):
        flip_worth.shares([4, 0], [1, 0])


# RECORDED RUN

def write_run(folder, trace, log=None, counts=None):
    folder.mkdir(exist_ok=True)
    (folder / "trace.txt").write_text("".join(f"{int(w)} {a:x} {d:04x}\n" for w, a, d in trace))
    cycles, ones = counts or flip_worth.count(trace)
    rows = ["# word bit cycles ones_flipped ones_plain"]
    rows += [f"{k // 16} {k % 16} {cycles[k]} {ones['flipped'][k]} {ones['plain'][k]}" for k in range(256)]
    (folder / "cells.txt").write_text("\n".join(rows) + "\n")
    writes = sum(w for w, _, _ in trace)
    figures = {"accesses": len(trace), "writes": writes, "reads": len(trace) - writes, "read_errors": 0,
               "unknown_reads": 0, "image_errors": 0} | (log or {})
    (folder / "vvp.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    return folder


def small_trace():
    trace = [(True, word, 0) for word in range(16)]
    for k in range(200):
        trace += [(True, k % 16, (k * 37) & 0xFFFF), (False, (k * 5) % 16, 0)]
    return trace


def test_summary_of_a_clean_run(tmp_path):
    figures = flip_worth.summary(write_run(tmp_path / "run", small_trace()))
    assert figures["accesses"] == 416
    assert 0 <= figures["worst_flipped_pct"] <= 100 and figures["worst_plain_cell"].startswith("word ")


@pytest.mark.parametrize("log", [{"read_errors": 1}, {"image_errors": 2}, {"unknown_reads": 1}, {"accesses": 415}])
def test_summary_fails_a_run_with_errors(tmp_path, log):
    with pytest.raises(ValueError):
        flip_worth.summary(write_run(tmp_path / "run", small_trace(), log=log))


def test_summary_fails_counts_that_differ_from_the_trace(tmp_path):
    trace = small_trace()
    cycles, ones = flip_worth.count(trace)
    ones["flipped"][37] += 1
    with pytest.raises(ValueError):
        flip_worth.summary(write_run(tmp_path / "run", trace, counts=(cycles, ones)))


def test_garbled_or_missing_files_fail(tmp_path):
    run = write_run(tmp_path / "run", small_trace())
    text = (run / "cells.txt").read_text().splitlines()
    (run / "cells.txt").write_text("\n".join(text[:-1]) + "\n")
    with pytest.raises(ValueError):
        flip_worth.load_counts(run / "cells.txt")
    (run / "cells.txt").write_text("\n".join(text[:5] + ["3 4 x 1 1"] + text[6:]) + "\n")
    with pytest.raises(ValueError):
        flip_worth.load_counts(run / "cells.txt")
    (run / "cells.txt").write_text("\n".join(text[:5] + ["0 4 10 11 1"] + text[6:]) + "\n")
    with pytest.raises(ValueError):
        flip_worth.load_counts(run / "cells.txt")
    (run / "trace.txt").write_text("1 3 00ff\nR 2\n")
    with pytest.raises(ValueError):
        flip_worth.load_trace(run / "trace.txt")
    (run / "vvp.log").write_text("accesses = 2\nwrites = 1\n")
    with pytest.raises(ValueError):
        flip_worth.load_log(run / "vvp.log")
    with pytest.raises(OSError):
        flip_worth.summary(tmp_path / "absent")
