import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import gen_benches  # noqa: E402
import gen_netlists  # noqa: E402

Cycle = gen_benches.Cycle


def composed(deck, name):
    """The numbers of a compose line in a deck's control block."""
    line = next(line for line in deck.splitlines() if line.startswith(f"compose {name} values "))
    return [int(word) for word in line.split()[3:]]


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


def test_complement_words_store_the_inverse_of_the_checkerboard_image():
    assert gen_benches.COMPLEMENT[0] == 0x5551 and gen_benches.COMPLEMENT[1] == 0xAAAE
    for checkerboard, complement in zip(gen_benches.CHECKERBOARD, gen_benches.COMPLEMENT):
        assert gen_benches.stored(complement) == gen_benches.stored(checkerboard) ^ 0xFFFF


# CYCLE MODEL

def test_model_reads_back_the_written_word():
    expects = gen_benches.model([Cycle("write", 3, 0x5555), Cycle("read", 3)])
    assert expects[0].image == {3: 0xAAAE}
    assert expects[1].q == 0x5555


def test_model_drops_the_access_after_a_reset():
    cycles = [Cycle("write", 1, 0x00F0), Cycle("read", 1, reset=True), Cycle("write", 1, 0x0F00), Cycle("read", 1)]
    expects = gen_benches.model(cycles)
    assert [expect.access for expect in expects] == [True, True, False, True]
    assert expects[1].q == 0
    assert expects[3].q == 0x00F0


# FUNC SEQUENCE

def written_then_read(cycles, words):
    """Whether every address is written with words[address] and later reads that word back."""
    expects = gen_benches.model(cycles)
    for address in range(16):
        writes = [number for number, cycle in enumerate(cycles) if cycle.op == "write" and cycle.address == address
                  and cycle.data == words[address] and expects[number].access]
        reads = [number for number, cycle in enumerate(cycles) if cycle.op == "read" and cycle.address == address
                 and expects[number].access and expects[number].q == words[address] and writes and number > writes[0]]
        if not reads:
            return False
    return True


@pytest.mark.parametrize("words", [gen_benches.CHECKERBOARD, gen_benches.INVERSE, gen_benches.COMPLEMENT])
def test_func_writes_and_reads_back_every_word_of_each_pass(words):
    assert written_then_read(gen_benches.func_sequence(), words)


def test_func_checkerboard_passes_give_the_flip_bit_both_values():
    for words in (gen_benches.CHECKERBOARD, gen_benches.INVERSE):
        assert {word >> 2 & 1 for word in words} == {0, 1}


def test_func_columns_store_and_sense_both_values():
    cycles = gen_benches.func_sequence()
    expects = gen_benches.model(cycles)
    written = [gen_benches.stored(cycle.data) for cycle, expect in zip(cycles, expects) if cycle.op == "write" and expect.access]
    sensed = [gen_benches.stored(expect.q) for cycle, expect in zip(cycles, expects) if cycle.op == "read" and expect.access]
    for column in range(16):
        assert {word >> column & 1 for word in written} == {0, 1}, column
        assert {word >> column & 1 for word in sensed} == {0, 1}, column


def test_func_resets_a_write_and_a_read_and_ignores_the_next_access():
    cycles = gen_benches.func_sequence()
    expects = gen_benches.model(cycles)
    resets = [number for number, cycle in enumerate(cycles) if cycle.reset]
    assert {cycles[number].op for number in resets} == {"write", "read"}
    for number in resets:
        assert cycles[number + 1].op != "idle" and not expects[number + 1].access
        assert expects[number].q == expects[number + 1].q == 0
    # The ignored write would flip every stored bit of its word.
    ignored = next(cycles[number + 1] for number in resets if cycles[number + 1].op == "write")
    assert gen_benches.stored(ignored.data) ^ expects[-1].image[ignored.address] == 0xFFFF
    assert {cycle.address for cycle in cycles[max(resets) + 2:] if cycle.op == "read"} == set(range(16))


def test_func_holds_q_through_a_disabled_cycle_after_a_read():
    cycles = gen_benches.func_sequence()
    expects = gen_benches.model(cycles)
    after_reads = [number for number in range(1, len(cycles)) if cycles[number].op == "idle" and cycles[number - 1].op == "read"]
    assert after_reads and all(expects[number].q == expects[number - 1].q != 0 for number in after_reads)


def test_func_stays_short():
    assert len(gen_benches.func_sequence()) == 101


# ACCESS SEQUENCE

def test_access_pairs_toggle_the_outputs_and_sense_each_column_both_ways():
    cycles, measured = gen_benches.access_sequence()
    expects = gen_benches.model(cycles)
    sensed = set()
    for number in measured:
        assert expects[number - 1].q ^ expects[number].q | 0x0004 == 0xFFFF
        sensed.add(gen_benches.stored(expects[number].q))
    for column in range(16):
        assert {word >> column & 1 for word in sensed} == {0, 1}, column


def test_access_probes_follow_each_read_and_print_only_when_all_were_measured():
    deck = gen_benches.access_deck()
    cycles, measured = gen_benches.access_sequence()
    for number in measured:
        word_line = f"xdut.wl{cycles[number].address}"
        assert f"let off{number} = -1" in deck and f"let blmin{number} = -1" in deck
        # The word line's fall is taken after this read's SAE, on the row that the read opens.
        assert f"meas tran off{number} when v({word_line})=$&h fall=1 td=$&sae{number}" in deck
        assert f"meas tran blmin{number} min v(xdut.xcol15.bl) from=$&clk{number} to=$&te" in deck
    control = deck[deck.index(".control"):]
    assert control.index("if $probe_fails eq 0") < control.index('echo "sae_wl_off_ns = $sae_wl_off_ns"')
    assert "let bl_swing_v = v(vref)[0] - low_line" in deck


# RECOVERY SEQUENCE

def test_recovery_releases_lead_a_write_and_a_read_that_set_every_bit():
    cycles, preload, expects = gen_benches.recovery_sequence()
    assert [cycles[number].op for number in gen_benches.RECOVERY_RELEASES] == ["write", "read"]
    assert all(expects[number].access for number in gen_benches.RECOVERY_RELEASES)
    write, read = (cycles[number] for number in gen_benches.RECOVERY_RELEASES)
    assert preload.get(write.address, 0) ^ expects[1].image[write.address] == 0xFFFF
    assert expects[2].q == 0 and expects[3].q == 0xFFFF == gen_benches.stored(preload[read.address])
    assert not expects[0].access and not expects[2].access


def test_recovery_deck_releases_rst_n_recovery_before_each_edge():
    deck = gen_benches.recovery_deck()
    assert ".param recovery=0.5n" in deck
    source = deck[deck.index("VRST rst_src"):deck.index("XBRST")]
    assert "{t0 + 1*period - recovery} {0} {t0 + 1*period - recovery + 100p} {vdd}" in source
    assert "{t0 + 2.25*period} {vdd} {t0 + 2.25*period + 100p} {0}" in source
    assert "{t0 + 3*period - recovery} {0} {t0 + 3*period - recovery + 100p} {vdd}" in source
    _, _, expects = gen_benches.recovery_sequence()
    assert composed(deck, "q_words") == [expect.q for expect in expects]
    assert composed(deck, "wl_rows") == [16, 5, 16, 9] and composed(deck, "sae_pulses") == [0, 0, 0, 1]
    assert composed(deck, "image5") == [0, 0xFFFF, 0xFFFF, 0xFFFF] and composed(deck, "image9") == [4, 4, 4, 4]


# STIMULUS

def test_window_inputs_leave_at_hold_and_settle_at_setup():
    cycles = [Cycle(), Cycle("write", 1, 0x0001), Cycle("read", 1)]
    changes = gen_benches.pin_changes(cycles, window=True)
    # CE: 0, 1, 1. It goes to the complement at each edge + hold and takes the next value at setup when needed.
    assert changes["ce"][2:] == [("t0 + 0*period + hold", 1, "hold"), ("t0 + 1*period - setup", 1, "setup"),
                                 ("t0 + 1*period + hold", 0, "hold"), ("t0 + 2*period - setup", 1, "setup"),
                                 ("t0 + 2*period + hold", 0, "hold")]
    assert changes["a0"][2:4] == [("t0 + 0*period + hold", 1, "hold"), ("t0 + 1*period - setup", 1, "setup")]


def test_single_inputs_move_once_at_hold_to_the_next_value():
    cycles = [Cycle(), Cycle("write", 1, 0x0001), Cycle("read", 2)]
    changes = gen_benches.pin_changes(cycles, window=False)
    assert [change[:2] for change in changes["a0"][2:]] == [("t0 + 0*period + hold", 1), ("t0 + 1*period + hold", 0),
                                                            ("t0 + 2*period + hold", 0)]
    assert [change[:2] for change in changes["a1"][2:]] == [("t0 + 0*period + hold", 0), ("t0 + 1*period + hold", 1),
                                                            ("t0 + 2*period + hold", 1)]


def test_masks_name_the_pins_that_move():
    cycles = [Cycle(), Cycle("write", 1, 0x0001), Cycle("read", 1)]
    bit = {pin: 1 << k for k, pin in enumerate(gen_benches.PINS)}
    every = (1 << len(gen_benches.PINS)) - 1
    leaves, settles = gen_benches.masks(cycles, window=True)
    assert leaves == [every] * 3
    # A pin that keeps its value from the cycle before must settle back from its complement.
    assert settles[0] == 0
    assert settles[1] == every & ~(bit["ce"] | bit["we"] | bit["a0"] | bit["d0"])
    assert settles[2] == every & ~bit["we"] & ~bit["d0"]
    leaves, settles = gen_benches.masks(cycles, window=False)
    assert leaves == [bit["ce"] | bit["we"] | bit["a0"] | bit["d0"], bit["we"] | bit["d0"], 0]
    assert settles == [0, 0, 0]


def test_placed_edges_take_the_skew_of_their_place():
    lines = gen_benches.source("ce", "ce_src", [("1n", 1), ("t0 + hold", 0, "hold"), ("t0 + period - setup", 1, "setup")], 0)
    text = " ".join(lines)
    assert "{1n} {0} {1n + 100p} {vdd}" in text
    assert "{t0 + hold + skew_hold} {vdd} {t0 + hold + skew_hold + 100p} {0}" in text
    assert "{t0 + period - setup + skew_setup} {0} {t0 + period - setup + skew_setup + 100p} {vdd}" in text


def test_unchanged_levels_make_no_edge():
    lines = gen_benches.source("clk", "clk_src", [("1n", 0), ("2n", 1), ("3n", 1)], 0)
    assert " ".join(lines).count("100p") == 1


# GENERATED DECKS

@pytest.fixture(scope="module")
def func_deck():
    return gen_benches.func_deck()


def test_func_deck_is_short(func_deck):
    assert len(func_deck.splitlines()) < 2000


def test_func_deck_carries_the_model_per_cycle(func_deck):
    cycles = gen_benches.func_sequence()
    expects = gen_benches.model(cycles)
    assert composed(func_deck, "q_words") == [expect.q for expect in expects]
    for row in (0, 5, 15):
        assert composed(func_deck, f"image{row}") == [expect.image.get(row, 0) for expect in expects]
    rows = composed(func_deck, "wl_rows")
    assert rows[1:3] == [0, 1] and rows[0] == 16 and min(rows) >= 0


def test_inputs_come_through_kit_buffers_and_no_flip_flop_launches_them(func_deck):
    for pin in gen_benches.PINS:
        assert f"XB{pin.upper()} {pin} {pin}_src vbench 0 sg13g2_buf_2" in func_deck
    assert "sg13g2_dfrbp_1" not in func_deck


def test_q_loads_are_flip_flops_except_in_func(func_deck):
    for deck in (gen_benches.access_deck(), gen_benches.energy_deck()):
        flops = [line for line in deck.splitlines() if line.endswith("sg13g2_dfrbp_1")]
        assert len(flops) == 16 and all(re.match(r"XL\d+ q\d+_f q\d+_fn 0 q\d+ ", line) for line in flops)
    # The wire's 5 fF and the largest D pin of the loads bench.
    assert [line for line in func_deck.splitlines() if line.startswith("CL")] == [f"CL{k} q{k} 0 6.75f" for k in range(16)]


@pytest.mark.parametrize("name", ["func", "access", "energy"])
def test_clocked_decks_run_at_the_datasheet_cycle_and_check_their_inputs(name):
    deck = getattr(gen_benches, f"{name}_deck")()
    assert ".param period={tsel > 0.5 ? 8n : 12n}" in deck
    assert ".param hold=0.1n setup=2.0n" in deck
    assert "alterparam skew_hold = $&skew" in deck and "alterparam skew_setup = $&skew" in deck
    assert "stimulus_fails" in deck


def pulse_counts(folder, expression, windows):
    """What ngspice makes of a pulse-count expression on windows of rises, given as (length, ones):
    each count as printed, and whether it is exactly a whole number."""
    lines = ["pulse count", ".control"]
    for length, ones in windows:
        lines += [f"let rises = vector({length})*0"] + [f"let rises[{index}] = 1" for index in ones]
        lines += [f"let count = {expression}", "let whole = count eq floor(count)", "echo count = $&count $&whole"]
    deck = folder / "count.sp"
    deck.write_text("\n".join(lines + [".endc", ".end", ""]))
    # The deck has no circuit, so ngspice ends with an error after the control block; the counts tell.
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60)
    counts = [(float(value), whole == "1") for value, whole in re.findall(r"^count = (\S+) (\S+)$", result.stdout, re.M)]
    assert len(counts) == len(windows), result.stdout + result.stderr
    return counts


def test_pulse_counts_are_whole_for_every_window_length(tmp_path):
    # 1/161*161 is below 1 in double precision, so the plain product counts one pulse in a window of
    # 161 rises as a failure; an 8 ns window one step longer than its 160 gives that length.
    windows = [(161, [40]), (160, [40]), (161, [20, 90]), (187, []), (249, [1, 248])]
    assert pulse_counts(tmp_path, gen_benches.PULSES, windows) == [(1, True), (1, True), (2, True), (0, True), (2, True)]
    assert pulse_counts(tmp_path, "mean(rises)*length(rises)", windows[:1]) == [(1, False)]


def test_whole_macro_decks_keep_the_sign_off_tolerances(func_deck):
    for deck in (gen_benches.access_deck(), gen_benches.energy_deck(), gen_benches.leak_deck()):
        assert ".options" not in deck and " 0 5e-10 uic" in deck
    # func loosens vntol and its largest step only, each checked against access at tt.
    assert [line for line in func_deck.splitlines() if line.startswith(".options")] == [".options vntol=1e-5"]
    assert func_deck.count(" 0 2e-09 uic") == 2


def test_leak_decks_stop_the_clock_low_and_high():
    assert "VCLK clk_src 0 PWL(0 {0})" in gen_benches.leak_deck()
    assert "VCLK clk_src 0 PWL(0 {0}\n+ {t0} {0} {t0 + 100p} {vdd})" in gen_benches.leak_deck("high")


# GENERATED FILES

@pytest.mark.parametrize("script, folder, names", [
    ("gen_netlists.py", "cells", ["rf_dec", "rf_dec_slice", "rf_col", "rf_cold", "rf_colf", "rf16x16", "rf16x16_groups"]),
    ("gen_benches.py", "benches", ["func", "access", "energy", "energy_groups", "leak", "leak_clkhigh",
                                    "recovery"]),
])
def test_committed_files_match_their_generator(tmp_path, script, folder, names):
    subprocess.run([sys.executable, str(ROOT / "scripts" / script), "--out", str(tmp_path)], check=True)
    suffix = ".spice" if folder == "cells" else ".sp"
    for name in names:
        assert (tmp_path / f"{name}{suffix}").read_text() == (ROOT / folder / f"{name}{suffix}").read_text(), name


def test_decoder_slice_keeps_the_devices_of_the_slice_rows_as_drawn():
    def devices(text):
        return {line.split()[0]: line.split() for line in text.splitlines() if "sg13_lv_" in line}

    whole = devices(gen_netlists.decoder())
    part = devices(gen_netlists.decoder_slice())
    for name, fields in part.items():
        assert fields[5:] == whole[name][5:], name
    path = [name for name in whole if re.fullmatch(r"X(AI[01]|PL\d|PLI\d|PH0|PHI0|R[01]|W[01])[PN]\d?", name)]
    assert len(path) == 4 + 32 + 6 + 12
    assert all(part[name] == whole[name] for name in path)
    assert sorted(name for name in part if name.startswith("XW")) == ["XW0N", "XW0P", "XW1N", "XW1P"]


def test_control_ports_follow_the_mapped_netlist():
    netlist = ROOT / "build" / "rf_ctrl.spice"
    assert netlist.exists(), "run make first"
    header = next(line for line in netlist.read_text().splitlines() if line.upper().startswith(".SUBCKT RF_CTRL"))
    def plain(port):
        return port.upper().replace("_", "")

    assert [plain(port) for port in header.split()[2:]] == [plain(port) for port in gen_netlists.CTRL_PORTS]


def test_stored_nodes_of_the_critical_column_are_flat_only_where_it_is_extracted():
    bit = gen_netlists.CRITICAL_BIT
    assert f"v(xdut.xcol{bit}.xcell3_q)" in gen_benches.func_deck()
    groups = gen_benches.energy_groups_deck()
    assert f"v(xdut.xcol{bit}.xcell3.q)" in groups and f"xcol{bit}.xcell3_q" not in groups
    assert "v(xdut.xcol0.xcell3.q)" in groups and "v(xdut.xcol0.xcell3.q)" in gen_benches.access_deck()
