import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[1]


def latches():
    netlist = ROOT / "build" / "rf_ctrl.spice"
    assert netlist.exists(), "run make first"
    found = []
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if fields and fields[-1].startswith("sg13g2_dl"):
            found.append((fields[-1], fields[1:-3]))
    return found


def test_every_capture_latch_is_the_plain_high_gate_latch():
    assert {cell for cell, _ in latches()} == {"sg13g2_dlhq_1"}


def test_latch_gates_come_straight_from_cap_and_capd():
    gates = [pins[2] for _, pins in latches()]
    assert gates.count("CAP") == 3
    assert gates.count("CAPD") == 16
    assert len(gates) == 19
