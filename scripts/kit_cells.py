#!/usr/bin/env python3
import os
import re
import sys


def spice_ports(path):
    cells = {}
    with open(path) as spice:
        for line in spice:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt":
                cells[words[1]] = words[2:]
    return cells


def liberty_directions(path):
    with open(path) as liberty:
        text = liberty.read()

    directions = {}
    cell = None
    pin = None
    for match in re.finditer(r'\b(cell|pin)\s*\(\s*"?([\w\[\]]+)"?\s*\)|\bdirection\s*:\s*"?(\w+)"?', text):
        if match[1] == "cell":
            cell = match[2]
            directions[cell] = {}
        elif match[1] == "pin":
            pin = match[2]
        elif cell and pin:
            directions[cell][pin] = match[3]
    return directions


def stub(name, ports, directions):
    lines = [f"module {name} ({', '.join(ports)});"]
    for port in ports:
        # Supply pins are inputs because add -global_input only joins inputs.
        if port in ("VDD", "VSS"):
            direction = "input"
        else:
            direction = directions.get(port, "inout")
        lines.append(f"  {direction} {port};")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: kit_cells.py CELLS.spice CELLS.lib OUT.v")
    spice, liberty, out = sys.argv[1:]

    for path in (spice, liberty):
        if not os.path.isfile(path):
            sys.exit(f"kit_cells.py: {path} is missing")
    cells = spice_ports(spice)
    directions = liberty_directions(liberty)
    if not cells:
        sys.exit(f"kit_cells.py: {spice} holds no .subckt")
    if not any(directions.values()):
        sys.exit(f"kit_cells.py: {liberty} holds no cell with pin directions")

    with open(out, "w") as verilog:
        for name, ports in cells.items():
            verilog.write(stub(name, ports, directions.get(name, {})))


if __name__ == "__main__":
    main()
