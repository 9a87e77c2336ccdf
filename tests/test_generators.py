import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import gen_benches  # noqa: E402
import gen_netlists  # noqa: E402


# FLIP CODING

def test_flip_bit_one_inverts_the_other_fifteen():
    assert gen_benches.stored(0x5555) == 0xAAAE
    assert gen_benches.stored(0x0004) == 0xFFFF


def test_flip_bit_zero_stores_the_word():
    assert gen_benches.stored(0xAAAA) == 0xAAAA
    assert gen_benches.stored(0x0000) == 0x0000


def test_a_word_and_its_inverse_store_the_same_fifteen_bits():
    assert gen_benches.stored(0x5555) & 0xFFFB == gen_benches.stored(0xAAAA) & 0xFFFB


def test_storing_twice_restores_the_word():
    for word in (0x0000, 0x1234, 0x5555, 0xFFFF, 0x8004):
        assert gen_benches.stored(gen_benches.stored(word)) == word


# CYCLE MODEL

def test_model_reads_back_the_written_word():
    Cycle = gen_benches.Cycle
    expects = gen_benches.model([Cycle("write", 3, 0x5555), Cycle("read", 3)])
    assert expects[0].image == {3: 0xAAAE}
    assert expects[1].q == 0x5555


def test_model_drops_the_access_after_a_reset():
    Cycle = gen_benches.Cycle
    cycles = [Cycle("write", 1, 0x00F0), Cycle("read", 1, reset=True), Cycle("write", 1, 0x0F00), Cycle("read", 1)]
    expects = gen_benches.model(cycles)
    assert [expect.access for expect in expects] == [True, True, False, True]
    assert expects[1].q == 0
    assert expects[3].q == 0x00F0


def test_func_passes_include_a_stored_checkerboard():
    cycles, _ = gen_benches.func_sequence()
    images = {gen_benches.stored(cycle.data) for cycle in cycles if cycle.op == "write"}
    assert {0x5555, 0xAAAA} <= images


def test_access_pairs_toggle_the_outputs_and_sense_each_column_both_ways():
    cycles, measured = gen_benches.access_sequence()
    expects = gen_benches.model(cycles)
    sensed = set()
    for number in measured:
        assert expects[number - 1].q ^ expects[number].q | 0x0004 == 0xFFFF
        sensed.add(gen_benches.stored(expects[number].q))
    for column in range(16):
        assert {word >> column & 1 for word in sensed} == {0, 1}, column


# GENERATED FILES

@pytest.mark.parametrize("script, folder, names", [
    ("gen_netlists.py", "cells", ["rf_dec", "rf_col", "rf_cold", "rf_colf", "rf16x16", "rf16x16_groups"]),
    ("gen_benches.py", "benches", ["func", "access", "energy", "energy_groups", "leak"]),
])
def test_committed_files_match_their_generator(tmp_path, script, folder, names):
    subprocess.run([sys.executable, str(ROOT / "scripts" / script), "--out", str(tmp_path)], check=True)
    suffix = ".spice" if folder == "cells" else ".sp"
    for name in names:
        assert (tmp_path / f"{name}{suffix}").read_text() == (ROOT / folder / f"{name}{suffix}").read_text(), name


def test_control_ports_follow_the_mapped_netlist():
    netlist = ROOT / "build" / "rf_ctrl.spice"
    assert netlist.exists(), "run make first"
    header = next(line for line in netlist.read_text().splitlines() if line.upper().startswith(".SUBCKT RF_CTRL"))
    def plain(port):
        return port.upper().replace("_", "")

    assert [plain(port) for port in header.split()[2:]] == [plain(port) for port in gen_netlists.CTRL_PORTS]
