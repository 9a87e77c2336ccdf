"""Draws rf_col, the critical column of rf16x16, from the kit's device PCells."""

import math
import pathlib
import re
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[1]
WORDS = 16
PORTS = [f"WL{row}" for row in range(WORDS)] + ["PCH_B", "SAE", "WDEN", "D", "F", "F1", "F0", "S_B", "R_B", "VDD", "VSS"]
PROBES = ["BL", "BLB", "D1", "D0"]
STUB_PORTS = ["PCH_B", "SAE", "WDEN", "D", "F", "F1", "F0", "S_B", "R_B"]  # labelled on a landing over their block

# LAYERS (number, datatype)
ACTIV, PSD, GATPOLY, CONT, NWELL = (1, 0), (14, 0), (5, 0), (6, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TEXT_DATATYPE = 25

# GRID in um
PITCH = 0.45          # Metal2 columns
TRACK_PITCH = 0.5     # Metal3 tracks, so that columns from both rows that end on neighbouring tracks stay apart
LINE = 0.24           # Metal2 columns and Metal3 tracks, below the wide-metal width
RAIL = 0.3            # Metal1 supply rails, Metal4 lines and Metal5 word lines
CUT = 0.19            # every via from Via1 to Via4
PAD = 0.29            # Metal1 around a via, 0.05 on every side
LANDING = 0.21        # Metal1 under a terminal's via, 0.01 across and 0.075 along the strip
GATE_PAD = 0.30       # poly around a gate contact
GATE_CUT = 0.16
GATE_RISE = 0.33      # active edge to gate contact centre
CLEAR = 0.35          # gate contact centre to the nearest track
GAP = 0.5             # clear space between the implant boxes of neighbours
WELL_MARGIN = 0.31
BLOCK_GAP = 0.3       # supply rail to supply rail between blocks
AXIS = 4.46           # middle of the bit-line pair, and of the periphery centred on it

# 6T CELL in um, x from the axis and y from the VSS rail; odd rows are turned over about their VDD rail
CELL_PITCH = 2.54
CELL_RAIL = 0.24      # Metal1 supply rails shared by neighbouring rows
PULL_DOWN_Y = 0.32    # active edge of the pull-down pair above the VSS rail
PULL_UP_Y = 1.96      # active edge of the pull-up pair above the VSS rail
ACCESS_X = 0.92       # inner active edge of each access device
ACCESS_Y = 0.49       # active edge of the access devices, 0.31 clear of the tie's pSD
COUPLE_Y = (1.23, 1.65)  # Metal1 crossings of the storage nodes, q low and qb high
COUPLE_X = 0.22       # gate contacts of the cross-coupling
WORD_Y = 1.12         # word-line contacts, Metal2 strip and Metal5 line
N_TIE = (-1.6, 0.6)   # ntap1 turned upright on the VDD rail, centre x and width
P_TIE = (0.64, 0.3)   # ptap1 on the VSS rail, least pSD area within pSD.j of the gates


# NETLISTS

def read_subcircuits(names):
    """{name: (ports, elements)} from cells/NAME.spice, where an element is (instance, nodes, model, values)."""
    found = {}
    for name in names:
        body = None
        for line in (ROOT / "cells" / f"{name}.spice").read_text().splitlines():
            words = line.split(";")[0].split()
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
    """The subcircuit's devices as dicts, with nets mapped to the parent's and inner nets prefixed."""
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


def halves(device):
    half = dict(device, w=device["w"] / 2)
    return dict(half, name=device["name"] + "_a"), dict(half, name=device["name"] + "_b")


def mirrored(device):
    return dict(device, mirror=True)


def sense_rows(devices):
    """Rows of rf_sa mirrored about the axis of its input quad A B B A."""
    by_gate = {net: [device for device in devices if device["kind"] == "n" and device["g"] == net] for net in ("BL", "BLB")}
    for net, pair in by_gate.items():
        if len(pair) == 1:
            by_gate[net] = list(halves(pair[0]))
        if len(by_gate[net]) != 2 or len({(d["w"], d["l"], d["s"]) for d in by_gate[net]}) != 1:
            raise ValueError(f"the sense pair's {net} side is not two equal fingers")
    a, b = by_gate["BL"], by_gate["BLB"]
    if (a[0]["w"], a[0]["l"]) != (b[0]["w"], b[0]["l"]):
        raise ValueError("the two sides of the sense pair differ in size")
    tail_net = a[0]["s"]

    def one(test):
        found = [device for device in devices if test(device)]
        if len(found) != 1:
            raise ValueError(f"rf_sa: expected one device, found {[d['name'] for d in found]}")
        return found[0]

    latch = {"t": one(lambda d: d["kind"] == "n" and d["s"] == a[0]["d"] and d["g"] != "SAE"),
             "c": one(lambda d: d["kind"] == "n" and d["s"] == b[0]["d"] and d["g"] != "SAE")}
    true_node, comp_node = latch["t"]["d"], latch["c"]["d"]
    tail = one(lambda d: d["kind"] == "n" and d["d"] == tail_net and d["g"] == "SAE")
    used = {id(d) for d in (tail, *latch.values())}
    left_n, left_p, right_n, right_p = [], [], [], []
    for device in devices:
        if id(device) in used or (device["kind"] == "n" and device["g"] in ("BL", "BLB")):
            continue
        if device["d"] in (true_node, a[0]["d"], "D1"):
            (left_n if device["kind"] == "n" else left_p).append(device)
        elif device["d"] in (comp_node, b[0]["d"], "D0"):
            (right_n if device["kind"] == "n" else right_p).append(mirrored(device))
        else:
            raise ValueError(f"rf_sa: {device['name']} is on neither side")
    finger = a[0]
    dummy = {"kind": "n", "w": finger["w"], "l": finger["l"], "d": "VSS", "g": "VSS", "s": "VSS"}
    tail_left, tail_right = halves(tail)

    # Output stages stand outermost, then the reset devices, then the latch pmos.
    def outward(device):
        return device["d"] not in ("D1", "D0"), device["g"] != "SAE"

    for side in (left_n, right_n, left_p, right_p):
        side.sort(key=outward)
    nmos = (left_n + [latch["t"], tail_left, dict(dummy, name="dummy_a"), a[0], b[0],
            mirrored(b[1]), mirrored(a[1]), dict(dummy, name="dummy_b", mirror=True), mirrored(tail_right), mirrored(latch["c"])]
            + right_n[::-1])
    pmos = left_p + [{"tap": "ntap1", "net": "VDD"}] + right_p[::-1]
    if len(left_p) != len(right_p) or len(left_n) != len(right_n):
        raise ValueError("rf_sa: the two sides hold different devices")
    # The latch nodes take tracks with SAE between them, to keep their coupling low.
    order = [tail_net, "BL", "BLB", a[0]["d"], b[0]["d"], true_node, "SAE", comp_node, "D1", "D0"]
    return nmos, pmos, order


def plain_rows(devices, order=None):
    """An nmos row with ties every eight devices and at the end of a long row, and a pmos row in the order of
    the nmos that share its gate."""
    nmos = [device for device in devices if device["kind"] == "n"]
    if order:
        nmos.sort(key=order)
    pmos = [device for device in devices if device["kind"] == "p"]
    row = []
    for index, device in enumerate(nmos):
        if index % 8 == 0:
            row.append({"tap": "ptap1", "net": "VSS"})
        row.append(device)
    if len(nmos) > 4:
        row.append({"tap": "ptap1", "net": "VSS"})
    order = {device["g"]: index for index, device in reversed(list(enumerate(nmos)))}
    pmos.sort(key=lambda device: order.get(device["g"], len(nmos)))
    return row, ([{"tap": "ntap1", "net": "VDD"}] + pmos if pmos else [])


# DRAWING

class Column:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("rf_col")
        self.pcells, self.macros = {}, {}
        self.rails = {}       # net: x of its Metal4 line
        self.rail_spans = {}  # net: [low y, high y]

    def layer(self, layer):
        return self.layout.layer(*layer)

    def box(self, layer, left, bottom, right, top, cell=None):
        (cell or self.top).shapes(self.layer(layer)).insert(db.DBox(left, bottom, right, top))

    def square(self, layer, x, y, size, cell=None):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, cell)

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

    def boxes(self, cell, layer):
        return sorted((shape.dbbox() for shape in cell.shapes(self.layer(layer)).each()), key=lambda box: (box.left, box.bottom))

    def via_stack(self, x, y, low, high):
        for level in range(low, high):
            self.square(VIA[level], x, y, CUT)
            if level > low:
                self.square(METAL[level], x, y, 0.4)

    def macro(self, item):
        """A device with its gate contact and a Metal1 jog to a gate column right of the drain, or a tie.

        Returns the cell, its terminals {s, d, g: (x, y)}, the Metal1 strips {s, d: box}, the implant box
        and the height of its active area, all in the cell's own coordinates."""
        if "tap" in item:
            key = item["tap"]
        else:
            key = (item["kind"], round(item["w"], 4), round(item["l"], 4))
        if key in self.macros:
            return self.macros[key]
        if "tap" in item:
            values = {"w": "1u", "l": "0.6u"} if item["tap"] == "ntap1" else {"w": "0.6u", "l": "0.6u"}
            cell = self.pcell(item["tap"], **values)
            pad = self.boxes(cell, METAL[1])[0]
            active = cell.dbbox_per_layer(self.layer(ACTIV))
            found = (cell, {"t": (pad.center().x, pad.center().y)}, {"t": pad}, active + cell.dbbox_per_layer(self.layer(PSD)), active.top)
            self.macros[key] = found
            return found
        device = self.pcell("pmos" if item["kind"] == "p" else "nmos", w=f"{item['w']:.3f}u", l=f"{item['l']:.3f}u", ng="1")
        strips = {}
        for box in self.boxes(device, METAL[1]):
            strips.setdefault(round(box.center().x, 3), box)
        gates = self.boxes(device, GATPOLY)
        active = device.dbbox_per_layer(self.layer(ACTIV))
        if len(strips) != 2 or not gates:
            raise RuntimeError(f"unexpected PCell drawing for {item['name']}")
        source, drain = (strips[x] for x in sorted(strips))
        gate, top = gates[0], active.top
        cell = self.layout.create_cell(f"{device.name}_contacted")
        cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
        contact_y = top + GATE_RISE
        gate_x = gate.center().x
        column_x = drain.center().x + PITCH
        self.box(GATPOLY, gate.left, top - 0.05, gate.right, contact_y + GATE_PAD / 2, cell)
        self.square(GATPOLY, gate_x, contact_y, GATE_PAD, cell)
        self.square(CONT, gate_x, contact_y, GATE_CUT, cell)
        self.box(METAL[1], gate_x - 0.13, contact_y - 0.13, column_x + PAD / 2, contact_y + 0.13, cell)
        terminals = {"s": (source.center().x, source.center().y), "d": (drain.center().x, drain.center().y), "g": (column_x, contact_y)}
        implant = active + device.dbbox_per_layer(self.layer(PSD))
        found = (cell, terminals, {"s": source, "d": drain}, implant, top)
        self.macros[key] = found
        return found


class Block:
    """An nmos row at the foot, a pmos row turned over at the head and a channel of Metal3 tracks between.

    Every terminal that is not strapped to its row's supply rail has a Metal2 column of its own within the
    row, from the terminal to its net's track. A global net's track reaches its Metal4 line."""

    def __init__(self, column, name, nmos, pmos, base, axis=None, order=()):
        self.column, self.name, self.base = column, name, base
        self.nmos, self.pmos, self.axis, self.order = nmos, pmos, axis, order
        self.pins = []      # (net, x, y, row)
        self.stacks = {}

    # PLACEMENT

    def pack(self, items, row, y_line, start=0.0):
        """Places items left to right; returns [(item, trans, macro)] and the right edge of the last implant."""
        placed, x, last_edge, last_metal = [], start, None, None
        for item in items:
            if "spacer" in item:
                x += item["spacer"]
                last_edge = None if last_edge is None else last_edge + item["spacer"]
                last_metal = None if last_metal is None else last_metal + item["spacer"]
                continue
            cell, terminals, strips, implant, top = self.column.macro(item)
            flip = item.get("mirror", False)
            xs = sorted(point[0] for point in terminals.values())
            first = -xs[-1] if flip else xs[0]
            metal = cell.dbbox_per_layer(self.column.layer(METAL[1]))
            metal = db.DBox(min(metal.left, xs[0] - LANDING / 2), metal.bottom, max(metal.right, xs[-1] + LANDING / 2), metal.top)
            left_extent = -implant.right if flip else implant.left
            right_extent = -implant.left if flip else implant.right
            metal_left = -metal.right if flip else metal.left
            metal_right = -metal.left if flip else metal.right
            dx = x - first
            if last_edge is not None and dx + left_extent < last_edge + GAP:
                dx = last_edge + GAP - left_extent
            if last_metal is not None and dx + metal_left < last_metal + 0.2:
                dx = last_metal + 0.2 - metal_left
            dx = math.ceil(dx * 200 - 1e-6) / 200
            if row == "n":
                trans = db.DTrans(db.DTrans.M90 if flip else db.DTrans.R0, db.DVector(dx, y_line))
            else:
                trans = db.DTrans(db.DTrans.R180 if flip else db.DTrans.M0, db.DVector(dx, y_line + top))
            placed.append((item, trans, (cell, terminals, strips, implant, top)))
            last_edge = dx + right_extent
            last_metal = dx + metal_right
            x = dx + (-xs[0] if flip else xs[-1]) + PITCH
        return placed, (last_edge if last_edge is not None else start)

    def place(self):
        n_top = 0.0
        placed_n, _ = self.pack(self.nmos, "n", self.base)
        if self.axis is not None and placed_n:
            if self.name == "sa":
                xs = [x for net, x, *_ in self.terminals(placed_n, "n") if net in ("BL", "BLB")]
            else:
                xs = [x for _, x, *_ in self.terminals(placed_n, "n", keep_all=True)]
            placed_n, _ = self.pack(self.nmos, "n", self.base, start=round((self.axis - (min(xs) + max(xs)) / 2) * 200) / 200)
        if placed_n:
            n_top = max(macro[4] for _, _, macro in placed_n)
        self.n_contact = self.base + n_top + GATE_RISE if placed_n else self.base - CLEAR
        return placed_n

    def draw(self, global_nets, stack_nets=()):
        column = self.column
        placed_n = self.place()

        # The pmos row is first packed at height 0 and lifted over the channel once its tracks are known.
        # Shift the pmos row until no two nets must each lie below the other, or clear of the nmos row.
        # The sense amplifier's pmos row stays mirrored about the axis and opens at its middle instead.
        beyond = max([x for _, x, *_ in self.terminals(placed_n, "n", keep_all=True)] + [0.0]) + 2 * PITCH
        variants = []
        if self.name == "sa":
            middle = len(self.pmos) // 2
            for step in range(16):
                spacer = {"spacer": step * PITCH / 4}
                row = self.pmos[:middle] + [spacer, self.pmos[middle], spacer] + self.pmos[middle + 1:]
                variants.append((row, self.p_start(self.pack(row, "p", 0.0)[0], self.axis)))
        else:
            centre = self.p_start(self.pack(self.pmos, "p", 0.0)[0], self.axis) if self.axis is not None and self.pmos else 0.0
            variants = [(self.pmos, centre + sign * step * PITCH / 2) for step in range(13) for sign in (1, -1)]
            variants.append((self.pmos, beyond))
        pins_n = self.terminals(placed_n, "n")
        for row, start in variants:
            placed_p = self.pack(row, "p", 0.0, start=start)[0]
            pins_p = self.terminals(placed_p, "p")
            nets = {}
            for net, x, *_ in pins_n + pins_p:
                nets.setdefault(net, []).append(x)
            for net in nets:
                if net in global_nets:
                    nets[net].append(column.rails[net])
            stack_at = {}
            for net in stack_nets:
                stack_at[net] = self.stack_place(max(nets[net]) + PITCH)
                nets[net].append(stack_at[net])
            below = {net: set() for net in nets}
            for net_n, x_n, *_ in pins_n:
                for net_p, x_p, *_ in pins_p:
                    if net_n != net_p and abs(x_n - x_p) < PITCH - 1e-6:
                        below[net_p].add(net_n)
            lean = {net: 0.0 for net in nets}
            for net, *_ in pins_n:
                lean[net] -= 1.0
            for net, *_ in pins_p:
                lean[net] += 1.0
            tracks = assign_tracks(nets, below, {net: value / max(1, len(nets[net])) for net, value in lean.items()},
                                   {net: index for index, net in enumerate(self.order)})
            if tracks is not None:
                break
        if tracks is None:
            raise RuntimeError(f"{self.name}: the channel's constraints form a loop at every shift of the pmos row")
        first = self.n_contact + CLEAR
        self.tracks = {net: first + TRACK_PITCH * index for net, index in tracks.items()}
        last = max(self.tracks.values()) if self.tracks else first
        p_line = last + CLEAR + GATE_RISE

        # PMOS ROW
        placed_p = [(item, db.DTrans(db.DVector(0, p_line)) * trans, macro)
                    for item, trans, macro in placed_p]
        pins_p = self.terminals(placed_p, "p")

        for _, trans, macro in placed_n + placed_p:
            column.top.insert(db.DCellInstArray(macro[0].cell_index(), trans))

        # WELL
        if placed_p:
            implants = [trans * macro[3] for _, trans, macro in placed_p]
            left = min(box.left for box in implants) - WELL_MARGIN
            right = max(box.right for box in implants) + WELL_MARGIN
            top = max(box.top for box in implants) + WELL_MARGIN
            column.box(NWELL, left, p_line - WELL_MARGIN, right, top)

        # SUPPLY RAILS
        self.right = max([(trans * macro[3]).right + 0.3 for _, trans, macro in placed_n + placed_p] + [0.0])
        rails = {}
        if placed_n:
            rails["n"] = ("VSS", self.base - 0.35 - RAIL, self.base - 0.35)
        if placed_p:
            p_top = p_line + max(macro[4] for _, _, macro in placed_p)
            rails["p"] = ("VDD", p_top + 0.35, p_top + 0.35 + RAIL)
        for row, (net, low, high) in rails.items():
            x_rail = column.rails[net]
            column.box(METAL[1], x_rail - 0.2, low, self.right, high)
            middle = (low + high) / 2
            column.square(METAL[1], x_rail, middle, 0.4)
            column.via_stack(x_rail, middle, 1, 4)
            column.square(METAL[4], x_rail, middle, 0.4)
            span = column.rail_spans.setdefault(net, [middle, middle])
            span[0], span[1] = min(span[0], middle), max(span[1], middle)
        for row, net, strip in self.straps_of(placed_n, "n") + self.straps_of(placed_p, "p"):
            low, high = rails[row][1:]
            x = strip.center().x
            if row == "n":
                column.box(METAL[1], x - 0.1, low + 0.05, x + 0.1, strip.bottom + 0.05)
            else:
                column.box(METAL[1], x - 0.1, strip.top - 0.05, x + 0.1, high - 0.05)

        # A gate on its row's supply (a dummy's) is tied down to its strapped drain.
        for row, placed in (("n", placed_n), ("p", placed_p)):
            supply = "VSS" if row == "n" else "VDD"
            for item, trans, (cell, terminals, strips, implant, top) in placed:
                if item.get("g") == supply and item.get("d") == supply:
                    drain = strips["d"]
                    column.top.shapes(column.layer(METAL[1])).insert(
                        trans * db.DBox(drain.left, top - 0.05, drain.right, top + GATE_RISE))

        # COLUMNS AND TRACKS
        for net, x, y, row in pins_n + pins_p:
            track = self.tracks[net]
            column.square(VIA[1], x, y, CUT)
            # The landing reaches away from the gate jog, far enough for Metal1's least area.
            if row == "n":
                column.box(METAL[1], x - LANDING / 2, y - 0.27, x + LANDING / 2, y + 0.17)
            else:
                column.box(METAL[1], x - LANDING / 2, y - 0.17, x + LANDING / 2, y + 0.27)
            low, high = sorted((y, track))
            column.box(METAL[2], x - LINE / 2, low - CUT / 2 - 0.05, x + LINE / 2, high + CUT / 2 + 0.05)
            # A pmos column close beside an nmos column of its own net shares that column's cut.
            partner = [x_n for net_n, x_n, *_ in pins_n if row == "p" and net_n == net and abs(x_n - x) < PITCH - 1e-6]
            if partner:
                left, right = sorted((x, partner[0]))
                column.box(METAL[2], left - LINE / 2, track - CUT / 2 - 0.05, right + LINE / 2, track + CUT / 2 + 0.05)
            else:
                column.square(VIA[2], x, track, CUT)
        self.ports = {}
        for net in sorted(set(self.tracks) & set(STUB_PORTS) - set(global_nets)):
            self.ports[net] = self.port_place(net, sorted(nets[net]), self.tracks[net], stack_at)
        for net, track in self.tracks.items():
            xs = nets[net]
            if net in self.ports:
                column.square(VIA[3], self.ports[net], track, CUT)
                column.square(METAL[4], self.ports[net], track, 0.4)
                column.text(METAL[4], net, self.ports[net], track)
            if net in global_nets:
                column.square(VIA[3], column.rails[net], track, CUT)
                span = column.rail_spans.setdefault(net, [track, track])
                span[0], span[1] = min(span[0], track), max(span[1], track)
            if net in stack_at:
                column.via_stack(stack_at[net], track, 3, 5)
                self.stacks[net] = (stack_at[net], track)
            left, right = track_span(xs)
            column.box(METAL[3], left, track - LINE / 2, right, track + LINE / 2)
        self.top_y = rails["p"][2] if "p" in rails else last + LINE / 2
        self.left = min([(trans * macro[3]).left - WELL_MARGIN for _, trans, macro in placed_n + placed_p]
                        + [track_span(xs)[0] for net, xs in nets.items() if net not in global_nets])
        self.right = max([self.right] + [track_span(xs)[1] for xs in nets.values()])
        self.pins = pins_n + pins_p

    def port_place(self, net, xs, track, stack_at):
        """A Metal4 landing for a port near the middle of its pins, clear of the lines and other landings."""
        middle = xs[len(xs) // 2]
        for step in range(40):
            x = round(middle + (step + 1) // 2 * PITCH * (1 if step % 2 else -1), 3)
            if x < xs[0] or x > xs[-1]:
                continue
            lines = all(abs(x - rail) >= 0.65 for rail in self.column.rails.values())
            landings = all(abs(x - other) >= 0.65 or abs(track - self.tracks[name]) >= 0.65 for name, other in self.ports.items())
            stacks = all(abs(x - other) >= 0.65 for other in stack_at.values())
            if lines and landings and stacks:
                return x
        raise RuntimeError(f"{self.name}: no room on Metal4 for the port {net}")

    def p_start(self, placed, axis):
        """The start that centres a packed row on the axis."""
        xs = [x for net, x, *_ in self.terminals(placed, "p", keep_all=True)]
        middle = (min(xs) + max(xs)) / 2
        return round((axis - middle) * 200) / 200

    def terminals(self, placed, row, keep_all=False):
        """[(net, x, y, row)] of the terminals that need a column."""
        supply = "VSS" if row == "n" else "VDD"
        found = []
        for item, trans, (cell, terminals, strips, implant, top) in placed:
            for key, point in terminals.items():
                net = item["net"] if key == "t" else item[key]
                tied = key == "g" and net == supply and item.get("d") == supply
                if not keep_all and (key == "t" or tied or (key in "sd" and net == supply)):
                    continue
                where = trans * db.DPoint(*point)
                found.append((net, round(where.x, 3), round(where.y, 3), row))
        return found

    def straps_of(self, placed, row):
        supply = "VSS" if row == "n" else "VDD"
        found = []
        for item, trans, (cell, terminals, strips, implant, top) in placed:
            for key, strip in strips.items():
                net = item["net"] if key == "t" else item[key]
                if net == supply:
                    found.append((row, net, trans * strip))
        return found

    def stack_place(self, x):
        """A spot for a Metal4 landing clear of every Metal4 line."""
        while any(abs(x - rail) < 0.2 + RAIL / 2 + 0.25 for rail in self.column.rails.values()):
            x += PITCH
        return x


class CellArray:
    """The rows of rf_cell, each a dense 6T cell of six PCells, with a tie on every shared rail."""

    def __init__(self, column, library):
        self.column, self.name = column, "cells"
        roles = {}
        for device in flatten(library, "rf_half", ["IN", "OUT", "BIT", "WL", "VDD", "VSS"]):
            role = {("p", "OUT", "IN", "VDD"): "up", ("n", "OUT", "IN", "VSS"): "down",
                    ("n", "BIT", "WL", "OUT"): "access", ("n", "OUT", "WL", "BIT"): "access"}.get(
                        (device["kind"], device["d"], device["g"], device["s"]))
            if role is None or role in roles:
                raise ValueError(f"rf_half: {device['name']} is not one of the pull-up, pull-down and access devices")
            roles[role] = device
        if len(roles) != 3:
            raise ValueError("rf_half: expected a pull-up, a pull-down and an access device")
        self.parts = {role: self.geometry(device) for role, device in roles.items()}
        self.stacks = {}

        # Access devices stand outside the pull-down pair, level with its contacts.
        access = self.parts["access"]
        self.bit_x = ACCESS_X + access["active"].right - access["left"].center().x
        self.word_x = ACCESS_X + access["active"].right - access["gate"].center().x
        self.bit_y = ACCESS_Y + access["left"].center().y - access["active"].bottom

    def geometry(self, device):
        column = self.column
        cell = column.pcell("pmos" if device["kind"] == "p" else "nmos", w=f"{device['w']:.3f}u", l=f"{device['l']:.3f}u", ng="1")
        strips = {}
        for box in column.boxes(cell, METAL[1]):
            strips.setdefault(round(box.center().x, 3), box)
        gates = column.boxes(cell, GATPOLY)
        if len(strips) != 2 or not gates:
            raise RuntimeError(f"unexpected PCell drawing for {device['name']}")
        left, right = (strips[x] for x in sorted(strips))
        return {"cell": cell, "left": left, "right": right, "gate": gates[0], "active": cell.dbbox_per_layer(column.layer(ACTIV)),
                "implant": cell.dbbox_per_layer(column.layer(PSD))}

    def place(self, cell, part, x, bottom, mirror):
        """A device with the left strip of its PCell at x, turned over left to right if mirror."""
        dy = bottom - part["active"].bottom
        strip = part["left"].center().x
        if mirror:
            trans = db.DTrans(db.DTrans.M90, db.DVector(x + strip, dy))
        else:
            trans = db.DTrans(db.DVector(x - strip, dy))
        cell.insert(db.DCellInstArray(part["cell"].cell_index(), trans))
        return {key: trans * part[key] for key in ("left", "right", "gate", "active", "implant")}

    def draw_cell(self):
        column = self.column
        cell = column.layout.create_cell("rf_cell_dense")
        down, up, access = self.parts["down"], self.parts["up"], self.parts["access"]
        contact_y = PULL_DOWN_Y + down["active"].height() / 2
        placed = {}
        for side in (-1, 1):
            # The pull-down and pull-up pairs overlap on their shared source contact at the axis.
            placed[side] = {"down": self.place(cell, down, 0.0, PULL_DOWN_Y, side < 0),
                            "up": self.place(cell, up, 0.0, PULL_UP_Y, side < 0),
                            "access": self.place(cell, access, side * self.bit_x, ACCESS_Y, side > 0)}

        # SUPPLY STRAPS
        column.box(METAL[1], -0.08, 0.0, 0.08, PULL_DOWN_Y + 0.05, cell)
        column.box(METAL[1], -0.08, PULL_UP_Y + up["active"].height() - 0.05, 0.08, CELL_PITCH, cell)

        for side in (-1, 1):
            devices = placed[side]
            drain_down, drain_up, inner_access = devices["down"]["right"], devices["up"]["right"], devices["access"]["right"]

            # STORAGE NODE
            node_left, node_right = min(drain_down.left, drain_up.left), max(drain_down.right, drain_up.right)
            column.box(METAL[1], node_left, contact_y - 0.08, node_right, drain_up.bottom + 0.05, cell)
            near = drain_down.center().x
            column.box(METAL[1], min(inner_access.left, near), contact_y - 0.08, max(inner_access.right, near), contact_y + 0.08, cell)

            # The node crosses the axis to a contact on the other half's gate line, q low and qb high.
            x, y = -side * COUPLE_X, COUPLE_Y[0 if side < 0 else 1]
            inner = node_right if side < 0 else node_left
            column.box(METAL[1], min(inner, x - 0.08), y - 0.08, max(inner, x + 0.08), y + 0.08, cell)
            column.box(METAL[1], x - 0.08, y - 0.13, x + 0.08, y + 0.13, cell)
            column.square(GATPOLY, x, y, GATE_PAD, cell)
            column.square(CONT, x, y, GATE_CUT, cell)

            # GATE LINE
            gate_down, gate_up = devices["down"]["gate"], devices["up"]["gate"]
            column.box(GATPOLY, max(gate_down.left, gate_up.left), gate_down.top - 0.05,
                       min(gate_down.right, gate_up.right), gate_up.bottom + 0.05, cell)

            # WORD-LINE CONTACT
            gate = devices["access"]["gate"]
            x = gate.center().x
            column.box(GATPOLY, gate.left, gate.top - 0.05, gate.right, WORD_Y, cell)
            column.square(GATPOLY, x, WORD_Y, GATE_PAD, cell)
            column.square(CONT, x, WORD_Y, GATE_CUT, cell)
            column.box(METAL[1], x - PAD / 2, WORD_Y - PAD / 2, x + PAD / 2, WORD_Y + PAD / 2 + 0.04, cell)
            column.square(VIA[1], x, WORD_Y, CUT, cell)

            # BIT-LINE STACK
            # The Metal2 and Metal3 landings reach down, away from the word-line strip, for their least area.
            x, y = side * self.bit_x, self.bit_y
            column.box(METAL[1], x - PAD / 2, y - PAD / 2 - 0.04, x + PAD / 2, y + PAD / 2, cell)
            for level in (1, 2, 3):
                column.square(VIA[level], x, y, CUT, cell)
                if level > 1:
                    column.box(METAL[level], x - PAD / 2, y - 0.395, x + PAD / 2, y + 0.125, cell)

        column.box(METAL[2], -self.word_x - PAD / 2, WORD_Y - LINE / 2, self.word_x + PAD / 2, WORD_Y + LINE / 2, cell)
        for level in (2, 3, 4):
            column.square(VIA[level], 0.0, WORD_Y, CUT, cell)
            if level > 2:
                column.square(METAL[level], 0.0, WORD_Y, 0.4, cell)

        # WELL AND TIES
        tie = column.pcell("ptap1", w=f"{P_TIE[0]}u", l=f"{P_TIE[1]}u")
        cell.insert(db.DCellInstArray(tie.cell_index(), db.DTrans(db.DVector(-self.word_x - P_TIE[0] / 2, -P_TIE[1] / 2))))
        tie_x, tie_width = N_TIE
        tie = column.pcell("ntap1", w="1u", l=f"{tie_width}u")
        cell.insert(db.DCellInstArray(tie.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(tie_x + tie_width / 2, CELL_PITCH - 0.5))))
        well = tie.dbbox_per_layer(column.layer(NWELL))
        # The pull-ups' pSD runs on to the row above, to avoid a notch across the VDD rail.
        implant = placed[-1]["up"]["implant"] + placed[1]["up"]["implant"]
        column.box(PSD, implant.left, implant.bottom, implant.right, CELL_PITCH, cell)
        column.box(NWELL, tie_x - well.height() / 2, PULL_UP_Y - WELL_MARGIN, placed[1]["up"]["active"].right + WELL_MARGIN,
                   CELL_PITCH, cell)
        return cell

    def draw(self, base, axis):
        """Rows from the VSS rail at base, every odd row turned over about its VDD rail."""
        column = self.column
        cell = self.draw_cell()
        self.base = base
        for row in range(WORDS):
            if row % 2:
                trans = db.DTrans(db.DTrans.M0, db.DVector(axis, base + (row + 1) * CELL_PITCH))
            else:
                trans = db.DTrans(db.DVector(axis, base + row * CELL_PITCH))
            column.top.insert(db.DCellInstArray(cell.cell_index(), trans))
            word_y = (trans * db.DPoint(0, WORD_Y)).y
            self.stacks[f"WL{row}"] = (axis, word_y)
            contact_y = (trans * db.DPoint(0, self.bit_y)).y
            for net in ("BL", "BLB"):
                span = column.rail_spans.setdefault(net, [contact_y, contact_y])
                span[0], span[1] = min(span[0], contact_y), max(span[1], contact_y)

        # SUPPLY RAILS
        size = cell.dbbox()
        self.left, self.right = axis + size.left, axis + size.right
        self.width = size.width()
        for index in range(WORDS + 1):
            net = "VDD" if index % 2 else "VSS"
            y = base + index * CELL_PITCH
            x_rail = column.rails[net]
            column.box(METAL[1], x_rail - 0.2, y - CELL_RAIL / 2, axis + self.bit_x + PAD / 2, y + CELL_RAIL / 2)
            column.square(METAL[1], x_rail, y, 0.4)
            column.via_stack(x_rail, y, 1, 4)
            column.square(METAL[4], x_rail, y, 0.4)
            span = column.rail_spans.setdefault(net, [y, y])
            span[0], span[1] = min(span[0], y), max(span[1], y)
        self.top_y = base + WORDS * CELL_PITCH + CELL_RAIL / 2


def track_span(xs):
    left, right = min(xs) - CUT / 2 - 0.05, max(xs) + CUT / 2 + 0.05
    return left, max(right, left + 0.7)


def assign_tracks(nets, below, lean, rank={}):
    """Channel routing: {net: track index} with every net in below[net] on a lower track, or None.

    Nets are taken in an order that respects those constraints and favours nets whose terminals lie mostly
    in the nmos row (low lean), and each goes on the lowest track where it fits."""
    spans = {net: track_span(xs) for net, xs in nets.items()}
    order, waiting = [], set(nets)
    while waiting:
        ready = [net for net in waiting if not below[net] & waiting]
        if not ready:
            return None
        net = min(ready, key=lambda net: (rank.get(net, len(rank)), spans[net][0], net))
        order.append(net)
        waiting.remove(net)
    tracks, used = {}, {}
    for net in order:
        index = max([tracks[other] + 1 for other in below[net]] + [0])
        while any(spans[net][0] < spans[other][1] + 0.25 and spans[other][0] < spans[net][1] + 0.25 for other in used.get(index, [])):
            index += 1
        tracks[net] = index
        used.setdefault(index, []).append(net)
    return tracks


def draw(supply_x=None):
    """The column and its blocks. Without supply_x, VDD and VSS stand clear of any shift of a row."""
    library = read_subcircuits(["rf_half", "rf_cell", "rf_pre", "rf_wdrv", "rf_sa", "rf_xor"])
    column = Column()

    # BLOCKS FROM THE FOOT UP
    sense_n, sense_p, sense_order = sense_rows(flatten(library, "rf_sa", ["BL", "BLB", "SAE", "D1", "D0", "VDD", "VSS"], "sa."))
    tie = {"tap": "ptap1", "net": "VSS"}
    sense_n = [tie] + sense_n + [tie]
    sides = {"D1": 0, "D0": 2}
    blocks = [("xor", *plain_rows(flatten(library, "rf_xor", ["D1", "D0", "F1", "F0", "S_B", "R_B", "VDD", "VSS"], "xor."),
                                  order=lambda device: sides.get(device["g"], 1)), ()),
              ("sa", sense_n, sense_p, ()),
              ("wdrv", *plain_rows(flatten(library, "rf_wdrv", ["D", "F", "WDEN", "BL", "BLB", "VDD", "VSS"], "wdrv.")), ())]
    blocks.append(("pre", *plain_rows(flatten(library, "rf_pre", ["BL", "BLB", "PCH_B", "VDD"], "pre.")), ()))

    # METAL4 LINES
    # BL and BLB run straight over the cells' access contacts, and the sense quad, the write driver and
    # the precharge are centred between them, so BL and BLB reach the quad by mirrored routes. VDD and
    # VSS stand left of every row, and the other ports land on Metal4 over their own block.
    cells = CellArray(column, library)
    axis = AXIS
    column.rails["BL"], column.rails["BLB"] = round(axis - cells.bit_x, 3), round(axis + cells.bit_x, 3)
    lowest = 0.0
    for name, nmos, pmos, stacks in blocks:
        trial = Block(column, name, nmos, pmos, 0.0, axis)
        placed = trial.place()
        xs = [x for _, x, *_ in trial.terminals(placed, "n", keep_all=True)] or [axis]
        lowest = min(lowest, min(xs) - 3.5)  # room for a shifted pmos row
    shared = ["VSS", "VDD"]
    for index, net in enumerate(shared):
        column.rails[net] = round((lowest - 1.0 if supply_x is None else supply_x) - 0.6 * index, 2)

    # D1 and D0 drop from the sense amplifier's output stages straight to the XOR below.
    sense = Block(column, "sa", sense_n, sense_p, 0.0, axis)
    outputs = sense.terminals(sense.place(), "n")
    for net in ("D1", "D0"):
        xs = [x for name, x, *_ in outputs if name == net]
        column.rails[net] = round(sum(xs) / len(xs) * 2) / 2 + 0.25

    base, done = 0.0, []
    for name, nmos, pmos, stacks in blocks:
        if name == "pre":
            cells.draw(base - PULL_DOWN_Y, axis)
            done.append(cells)
            base = cells.top_y + BLOCK_GAP + 0.35 + RAIL
        block = Block(column, name, nmos, pmos, base, axis, sense_order if name == "sa" else ())
        block.draw(set(column.rails), stacks)
        done.append(block)
        base = block.top_y + BLOCK_GAP + 0.35 + RAIL

    # RAILS, WORD LINES AND LABELS
    left = min(column.rails.values()) - 0.6
    right = max(block.right for block in done) + 0.6
    for net, x in column.rails.items():
        low, high = column.rail_spans[net]
        high = max(high, low + 0.2)
        column.box(METAL[4], x - RAIL / 2, low - 0.2, x + RAIL / 2, high + 0.2)
        if net in PORTS or net in PROBES:
            column.text(METAL[4], net, x, low)
    for block in done:
        for net, (stack, track) in block.stacks.items():
            column.box(METAL[5], left, track - RAIL / 2, right, track + RAIL / 2)
            column.text(METAL[5], net, left + 0.2, track)
            column.text(METAL[5], net, right - 0.2, track)

    return column, done


def build(out):
    _, blocks = draw()
    column, done = draw(round(min(block.left for block in blocks) - 0.8, 2))
    column.top.flatten(-1, True)
    size = column.top.dbbox()
    out.parent.mkdir(parents=True, exist_ok=True)
    column.layout.write(str(out))
    cells = next(block for block in done if block.name == "cells")
    print(f"rf_col {size.width():.2f} x {size.height():.2f} um; cell {cells.width:.2f} x {CELL_PITCH:.2f} um"
          f" = {cells.width * CELL_PITCH:.2f} um2")


if __name__ == "__main__":
    target = globals().get("out") or (sys.argv[1] if len(sys.argv) > 1 else "build/gds/rf_col.gds")
    build(pathlib.Path(target))
