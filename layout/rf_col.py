"""Draws rf_col, the critical column of rf16x16, from the kit's device PCells.

Run as `klayout -zz -r layout/rf_col.py -rd out=build/gds/rf_col.gds` with KLAYOUT_PATH set to the kit's
KLayout folder, so that the SG13_dev library is loaded.
"""

import math
import pathlib
import re
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[1]
WORDS = 16
PORTS = [f"WL{row}" for row in range(WORDS)] + ["PCH_B", "SAE", "WDEN", "D", "F", "F1", "F0", "S_B", "R_B", "VDD", "VSS"]
PROBES = ["BL", "BLB", "D1", "D0"]

# LAYERS (number, datatype)
ACTIV, GATPOLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TEXT_DATATYPE = 25

# GRID in um
PITCH = 0.5           # metal columns and tracks
LINE = 0.24           # Metal2 columns and Metal3 tracks, below the wide-metal width
RAIL = 0.3            # Metal4 lines and Metal5 word lines
CUT = 0.19            # every via from Via1 to Via4
PAD = 0.29            # Metal1 around a via, 0.05 on every side
GATE_PAD = 0.30       # poly around a gate contact
GATE_CUT = 0.16
GAP = 0.5             # clear space between the implant boxes of neighbours
WELL_GAP = 1.2        # extra room where a row enters its well
WELL_MARGIN = 0.31


# NETLISTS

def read_subcircuits(names):
    """{name: (ports, elements)} from cells/NAME.spice, where an element is (instance, nodes, model, {w, l, ng})."""
    found = {}
    for name in names:
        text = (ROOT / "cells" / f"{name}.spice").read_text()
        lines = [line.split(";")[0].strip() for line in text.splitlines()]
        body = None
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                body = found.setdefault(words[1], (words[2:], []))
            elif words[0].lower() == ".ends":
                body = None
            elif body is not None and words[0][0] in "Xx":
                values = {key.lower(): value for key, value in (word.split("=") for word in words if "=" in word)}
                plain = [word for word in words[1:] if "=" not in word]
                body[1].append((words[0], plain[:-1], plain[-1], values))
    return found


def microns(text):
    match = re.fullmatch(r"([0-9.eE+-]+)(u|n)?", text)
    if not match:
        raise ValueError(f"size {text} is not in um or nm")
    return float(match[1]) * (1e-3 if match[2] == "n" else 1.0)


def flatten(library, name, nets, prefix=""):
    """Devices of a subcircuit as dicts, nets mapped to the parent's and inner nets prefixed."""
    ports, elements = library[name]
    mapping = dict(zip(ports, nets))
    devices = []
    for instance, nodes, model, values in elements:
        mapped = [mapping.get(node, f"{prefix}{node}") for node in nodes]
        if re.fullmatch(r"sg13_lv_[np]mos", model):
            if int(values.get("ng", "1")) != 1 or int(values.get("m", "1")) != 1:
                raise ValueError(f"{name}.{instance}: only single-gate devices are drawn")
            drain, gate, source, bulk = mapped
            kind = model[-4]
            if bulk != ("VDD" if kind == "p" else "VSS"):
                raise ValueError(f"{name}.{instance}: bulk {bulk} is not the well's supply")
            devices.append({"name": prefix + instance, "kind": kind, "w": microns(values["w"]), "l": microns(values["l"]),
                            "d": drain, "g": gate, "s": source})
        elif model in library:
            devices += flatten(library, model, mapped, f"{prefix}{instance}.")
        else:
            raise ValueError(f"{name}.{instance}: {model} is neither a leaf nor a kit device")
    return devices


def sense_quad(devices):
    """The input pair as fingers A B B A: each side is split into two equal fingers, or already is."""
    sides = {net: [device for device in devices if device["kind"] == "n" and device["g"] == net] for net in ("BL", "BLB")}
    fingers = {}
    for net, pair in sides.items():
        if len(pair) == 1:
            half = dict(pair[0], w=pair[0]["w"] / 2)
            pair = [dict(half, name=half["name"] + "_a"), dict(half, name=half["name"] + "_b")]
        if len(pair) != 2 or len({(device["w"], device["l"], device["s"]) for device in pair}) != 1:
            raise ValueError(f"the sense pair's {net} side is not two equal fingers: {pair}")
        fingers[net] = pair
    if {(device["w"], device["l"]) for pair in fingers.values() for device in pair} != {(fingers["BL"][0]["w"], fingers["BL"][0]["l"])}:
        raise ValueError("the two sides of the sense pair differ in size")
    pair_names = {device["name"].rsplit("_", 1)[0] if device["name"].endswith(("_a", "_b")) else device["name"]
                  for pair in fingers.values() for device in pair}
    rest = [device for device in devices if device["name"] not in pair_names]
    finger = fingers["BL"][0]
    dummy = {"kind": "n", "w": finger["w"], "l": finger["l"], "d": "VSS", "g": "VSS", "s": "VSS"}
    quad = [dict(dummy, name="dummy_left"), fingers["BL"][0], fingers["BLB"][0],
            dict(fingers["BLB"][1], mirror=True), dict(fingers["BL"][1], mirror=True), dict(dummy, name="dummy_right", mirror=True)]
    return quad, rest


# DRAWING

class Column:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("rf_col")
        self.pcells = {}
        self.rails = {}       # net: x of its Metal4 line
        self.rail_spans = {}  # net: [low y, high y]

    def box(self, layer, left, bottom, right, top):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def text(self, layer, name, x, y):
        self.top.shapes(self.layout.layer(layer[0], TEXT_DATATYPE)).insert(db.DText(name, x, y))

    def pcell(self, name, **values):
        key = (name, tuple(sorted(values.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", values)
            if cell is None:
                raise RuntimeError(f"PCell {name} of SG13_dev is missing; is KLAYOUT_PATH the kit's?")
            self.pcells[key] = cell
        return self.pcells[key]

    def shapes(self, cell, layer):
        return sorted((shape.dbbox() for shape in cell.shapes(self.layout.layer(*layer)).each()),
                      key=lambda box: (box.left, box.bottom))

    def via_stack(self, x, y, low, high):
        """Cuts from metal low to metal high at (x, y), with the landing pads between."""
        for level in range(low, high):
            self.square(VIA[level], x, y, CUT)
            if level > low:
                self.square(METAL[level], x, y, 0.4)
        if low == 1:
            self.square(METAL[1], x, y, PAD)


def device_geometry(column, device):
    """PCell, its terminals' x (relative to the cell) and the top of its active area."""
    cell = column.pcell("pmos" if device["kind"] == "p" else "nmos", w=f"{device['w']:.3f}u", l=f"{device['l']:.3f}u", ng="1")
    strips = [box for box in column.shapes(cell, METAL[1])]
    strips = sorted({(round(box.center().x, 3), box) for box in strips}, key=lambda pair: pair[0])
    xs = sorted({x for x, _ in strips})
    gates = column.shapes(cell, GATPOLY)
    active = [box for box in column.shapes(cell, ACTIV)]
    if len(xs) != 2 or not gates:
        raise RuntimeError(f"unexpected PCell drawing for {device['name']}")
    top = max(box.top for box in active)
    middles = {x: (box.bottom + box.top) / 2 for x, box in strips}
    implant = cell.dbbox_per_layer(column.layout.layer(14, 0)) if device["kind"] == "p" else db.DBox()
    extent = active_box = db.DBox()
    for box in active:
        active_box += box
    extent = active_box + implant
    return cell, xs, gates[0], top, middles, extent


class Row:
    """One block: its devices in a row, each terminal on a Metal2 column of its own, and one Metal3 track a net above."""

    def __init__(self, column, name, devices, base):
        self.column, self.name, self.base = column, name, base
        self.pins = []  # (net, x, y of the Metal1 landing, kind)
        self.left = self.right = None
        self.place(devices)

    def place(self, devices):
        column = self.column
        nmos = [device for device in devices if device["kind"] == "n"]
        pmos = [device for device in devices if device["kind"] == "p"]
        x = 0.0
        last_edge = None
        taps = []

        # SUBSTRATE TIES AND NMOS
        group = []
        for index, device in enumerate(nmos):
            if index % 8 == 0:
                group.append({"tap": "ptap1", "net": "VSS"})
            group.append(device)
        group.append({"tap": "ptap1", "net": "VSS"})
        x, last_edge, top_n = self.place_group(group, x, last_edge)

        # WELL TIES AND PMOS
        if pmos:
            x += WELL_GAP
            group = [{"tap": "ntap1", "net": "VDD"}] + pmos
            well_left = x
            start = len(self.tops)
            x, last_edge, top_p = self.place_group(group, x, last_edge, well=True)
            extents = self.extents[start:]
            left = min(box.left for box in extents) - WELL_MARGIN
            right = max(box.right for box in extents) + WELL_MARGIN
            top = max(box.top for box in extents) + WELL_MARGIN
            column.box(NWELL, left, self.base - WELL_MARGIN, right, top)
            self.right = max(self.right, right)
        self.row_top = self.base + max(self.tops) + 0.55

    def place_group(self, group, x, last_edge, well=False):
        column = self.column
        if not hasattr(self, "tops"):
            self.tops, self.extents = [], []
        for item in group:
            if "tap" in item:
                values = {"w": "1u", "l": "0.6u"} if item["tap"] == "ntap1" else {"w": "0.6u", "l": "0.6u"}
                cell = column.pcell(item["tap"], **values)
                pad = [box for box in column.shapes(cell, METAL[1])][0]
                active = cell.dbbox_per_layer(column.layout.layer(*ACTIV))
                extent = active + cell.dbbox_per_layer(column.layout.layer(14, 0))
                offset = self.offset(extent, x, last_edge, anchor=pad.center().x)
                column.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(offset, self.base)))
                tap_x, tap_y = offset + pad.center().x, self.base + pad.center().y
                self.pins.append((item["net"], tap_x, tap_y, "tap"))
                self.tops.append(active.top)
                self.extents.append(extent.moved(offset, self.base))
                last_edge = offset + extent.right
                x = tap_x + PITCH
                self.note(offset + extent.left, last_edge)
                continue
            cell, xs, gate, top, middles, extent = device_geometry(column, item)
            mirror = item.get("mirror", False)
            # Terminal order from the left: source, drain, gate column; mirrored: gate column, drain, source.
            if not mirror:
                offset = self.offset(extent, x, last_edge, anchor=xs[0])
                source_x, drain_x = offset + xs[0], offset + xs[1]
                gate_column = drain_x + PITCH
            else:
                offset = self.offset(extent, x + PITCH, last_edge, anchor=xs[0], slack=PITCH)
                drain_x, source_x = offset + xs[0], offset + xs[1]
                gate_column = drain_x - PITCH
            column.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(offset, self.base)))
            self.pins.append((item["s"], source_x, self.base + middles[round(source_x - offset, 3)], "sd"))
            self.pins.append((item["d"], drain_x, self.base + middles[round(drain_x - offset, 3)], "sd"))

            # GATE CONTACT
            gate_x = offset + gate.center().x
            contact_y = self.base + top + 0.40
            column.box(GATPOLY, offset + gate.left, self.base + top - 0.05, offset + gate.right, contact_y + GATE_PAD / 2)
            column.square(GATPOLY, gate_x, contact_y, GATE_PAD)
            column.square(CONT, gate_x, contact_y, GATE_CUT)
            reach = gate_column + (PAD / 2 if gate_column > gate_x else -PAD / 2)
            column.box(METAL[1], min(gate_x - 0.13, reach), contact_y - 0.13, max(gate_x + 0.13, reach), contact_y + 0.13)
            self.pins.append((item["g"], gate_column, contact_y, "gate"))

            self.tops.append(top)
            self.extents.append(extent.moved(offset, self.base))
            last_edge = offset + extent.right
            x = max(source_x, drain_x, gate_column) + PITCH
            self.note(offset + extent.left, last_edge)
        return x, last_edge, max(self.tops)

    def offset(self, extent, x, last_edge, anchor, slack=0.0):
        """The cell's origin that puts its first terminal at x or beyond, clear of the neighbour's implant."""
        origin = x - anchor
        if last_edge is not None and origin + extent.left < last_edge + GAP:
            origin = last_edge + GAP - extent.left
        return math.ceil(origin * 200 - 1e-6) / 200

    def note(self, left, right):
        self.left = left if self.left is None else min(self.left, left)
        self.right = right if self.right is None else max(self.right, right)

    def route(self, global_nets, stack_nets=()):
        """Metal2 columns up to one Metal3 track per net; global nets reach their Metal4 line."""
        column = self.column
        nets = sorted({net for net, *_ in self.pins}, key=lambda net: (net not in global_nets and net not in stack_nets, net))
        first = self.row_top + 0.45
        self.tracks = {net: first + PITCH * index for index, net in enumerate(nets)}
        for net, x, y, kind in self.pins:
            track = self.tracks[net]
            column.square(VIA[1], x, y, CUT)
            column.box(METAL[1], x - PAD / 2, y - 0.17, x + PAD / 2, y + 0.17)  # 0.29 um square is under M1's least area
            column.box(METAL[2], x - LINE / 2, y - CUT / 2 - 0.05, x + LINE / 2, track + CUT / 2 + 0.05)
            column.square(VIA[2], x, track, CUT)
        self.stacks = {}
        for net, track in self.tracks.items():
            xs = [x for name, x, *_ in self.pins if name == net]
            if net in global_nets:
                rail = column.rails[net]
                column.square(VIA[3], rail, track, CUT)
                xs.append(rail)
                span = column.rail_spans.setdefault(net, [track, track])
                span[0], span[1] = min(span[0], track), max(span[1], track)
            if net in stack_nets:
                stack = self.stack_place(max(xs) + PITCH)
                column.via_stack(stack, track, 3, 5)
                self.stacks[net] = (stack, track)
                xs.append(stack)
            left, right = min(xs) - CUT / 2 - 0.05, max(xs) + CUT / 2 + 0.05
            if right - left < 0.7:
                right = left + 0.7
            column.box(METAL[3], left, track - LINE / 2, right, track + LINE / 2)
        self.top_y = max(self.tracks.values()) + LINE / 2

    def stack_place(self, x):
        """A spot for a Metal4 landing clear of every Metal4 line."""
        while any(abs(x - rail) < 0.2 + RAIL / 2 + 0.25 for rail in self.column.rails.values()):
            x += PITCH
        return x


def build(out):
    library = read_subcircuits(["rf_half", "rf_cell", "rf_pre", "rf_wdrv", "rf_sa", "rf_xor"])
    column = Column()

    # BLOCKS FROM THE FOOT UP
    sense_devices = flatten(library, "rf_sa", ["BL", "BLB", "SAE", "D1", "D0", "VDD", "VSS"], "sa.")
    quad, sense_rest = sense_quad(sense_devices)
    blocks = [
        ("xor", flatten(library, "rf_xor", ["D1", "D0", "F1", "F0", "S_B", "R_B", "VDD", "VSS"], "xor."), ()),
        ("sa", quad + sense_rest, ()),
        ("wdrv", flatten(library, "rf_wdrv", ["D", "F", "WDEN", "BL", "BLB", "VDD", "VSS"], "wdrv."), ()),
    ]
    blocks += [(f"cell{row}", flatten(library, "rf_cell", ["BL", "BLB", f"WL{row}", "VDD", "VSS"], f"cell{row}."), (f"WL{row}",))
               for row in range(WORDS)]
    blocks.append(("pre", flatten(library, "rf_pre", ["BL", "BLB", "PCH_B", "VDD"], "pre."), ()))

    # METAL4 LINES
    # BL and BLB come down symmetrically about the axis of the sense quad; the rest stand left of the rows.
    shared = ["VSS", "VDD", "PCH_B", "WDEN", "D", "F", "SAE", "D1", "D0", "F1", "F0", "S_B", "R_B"]
    for index, net in enumerate(shared):
        column.rails[net] = -1.0 - 0.6 * index

    base, rows = 0.0, []
    for name, devices, stacks in blocks:
        row = Row(column, name, devices, base)
        rows.append((row, stacks))
        if name == "sa":
            fingers = [x for net, x, y, kind in row.pins if kind == "gate" and net in ("BL", "BLB")]
            axis = (min(fingers) + max(fingers)) / 2
            column.rails["BL"], column.rails["BLB"] = round(axis - 1.5, 3), round(axis + 1.5, 3)
        row.route(set(column.rails), stacks)
        base = row.top_y + 0.9

    # RAILS, WORD LINES AND LABELS
    left = min(column.rails.values()) - 0.6
    right = max(row.right for row, _ in rows) + 1.0
    right = max(right, max(stack for row, _ in rows for stack, _ in row.stacks.values()) + 0.6)
    bottom = -0.6
    for net, x in column.rails.items():
        low, high = column.rail_spans[net]
        if net in ("VDD", "VSS"):
            low, high = bottom, base
        elif net in PORTS:
            low = bottom
        column.box(METAL[4], x - RAIL / 2, low - 0.2, x + RAIL / 2, high + 0.2)
        if net in PORTS or net in PROBES:
            column.text(METAL[4], net, x, low)
    for row, stacks in rows:
        for net, (stack, track) in row.stacks.items():
            column.box(METAL[5], left, track - RAIL / 2, right, track + RAIL / 2)
            column.text(METAL[5], net, left + 0.2, track)
            column.text(METAL[5], net, right - 0.2, track)

    column.top.flatten(-1, True)
    size = column.top.dbbox()
    out.parent.mkdir(parents=True, exist_ok=True)
    column.layout.write(str(out))
    cell_rows = [row for row, _ in rows if row.name == "cell0"][0]
    cell_height = rows[4][0].base - rows[3][0].base
    print(f"rf_col {size.width():.2f} x {size.height():.2f} um; cell pitch {cell_height:.2f} um, "
          f"cell row {cell_rows.right - min(cell_rows.left, 0):.2f} um wide")


if __name__ == "__main__":
    target = globals().get("out") or (sys.argv[1] if len(sys.argv) > 1 else "build/gds/rf_col.gds")
    build(pathlib.Path(target))
