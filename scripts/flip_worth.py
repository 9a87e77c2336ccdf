#!/usr/bin/env python3
"""The share of time that each cell of rf16x16 holds 1 over a trace, with the flipping and without it."""

import argparse
import pathlib
import re
import sys

WORDS = 16
BITS = 16
CELLS = WORDS * BITS
FLIP_BIT = 2
OTHERS = 0xFFFB
LOG_NAMES = ("accesses", "writes", "reads", "read_errors", "unknown_reads", "image_errors")


def coded(word):
    return word ^ OTHERS if word >> FLIP_BIT & 1 else word


def load_trace(path):
    """(write, address, data) for every line of a trace from gen_trace.py."""
    trace = []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 3 or fields[0] not in ("0", "1"):
            raise ValueError(f"{path}:{number}: garbled access {line!r}")
        address, data = int(fields[1], 16), int(fields[2], 16)
        if address >= WORDS or data > 0xFFFF:
            raise ValueError(f"{path}:{number}: access out of range {line!r}")
        trace.append((fields[0] == "1", address, data))
    if not trace:
        raise ValueError(f"{path}: empty trace")
    return trace


def count(trace):
    """Cycles counted and cycles at 1 for every cell, as the model bench counts them: one access a cycle, and a
    word's cells count from its first write, holding each image until the next write or the end."""
    cycles = [0] * CELLS
    ones = {"flipped": [0] * CELLS, "plain": [0] * CELLS}
    first, since, held = {}, {}, {}

    def hold(word, now):
        for name, image in held[word].items():
            for bit in range(BITS):
                if image >> bit & 1:
                    ones[name][word * BITS + bit] += now - since[word]

    for now, (write, address, data) in enumerate(trace):
        if not write:
            continue
        if address in held:
            hold(address, now)
        first.setdefault(address, now)
        since[address] = now
        held[address] = {"flipped": coded(data), "plain": data}
    for word in held:
        hold(word, len(trace))
        for bit in range(BITS):
            cycles[word * BITS + bit] = len(trace) - first[word]
    return cycles, ones


def load_counts(path):
    """The model bench's table: word, bit, cycles counted, cycles at 1 with the flipping and without."""
    rows = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        if line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 5 or not all(field.isdigit() for field in fields):
            raise ValueError(f"{path}:{number}: garbled row {line!r}")
        word, bit, cycles, flipped, plain = map(int, fields)
        if word >= WORDS or bit >= BITS or (word, bit) in rows or max(flipped, plain) > cycles:
            raise ValueError(f"{path}:{number}: row out of place or out of range {line!r}")
        rows[word, bit] = (cycles, flipped, plain)
    if len(rows) != CELLS:
        raise ValueError(f"{path}: {len(rows)} cells, not {CELLS}")
    order = [rows[word, bit] for word in range(WORDS) for bit in range(BITS)]
    return [row[0] for row in order], {"flipped": [row[1] for row in order], "plain": [row[2] for row in order]}


def load_log(path):
    """The figures that the model bench prints at its end."""
    text = pathlib.Path(path).read_text()
    figures = {}
    for name in LOG_NAMES:
        found = re.findall(rf"^{name} = (\d+)$", text, re.M)
        if len(found) != 1:
            raise ValueError(f"{path}: {name} printed {len(found)} times")
        figures[name] = int(found[0])
    return figures


def shares(cycles, ones):
    if any(count == 0 for count in cycles):
        raise ValueError("a cell was never written")
    return [at_one / count for at_one, count in zip(ones, cycles)]


def worst(values):
    """Index and value of the share farthest from one half; the first such cell on a tie."""
    index = max(range(len(values)), key=lambda k: (abs(values[k] - 0.5), -k))
    return index, values[index]


def summary(folder):
    """Checks a run of `make flip-worth` against the trace and returns its figures."""
    folder = pathlib.Path(folder)
    log = load_log(folder / "vvp.log")
    trace = load_trace(folder / "trace.txt")
    cycles, ones = load_counts(folder / "cells.txt")
    if log["accesses"] != len(trace) or log["writes"] + log["reads"] != len(trace):
        raise ValueError(f"{folder}: the bench ran {log['accesses']} of {len(trace)} accesses")
    for name in ("read_errors", "unknown_reads", "image_errors"):
        if log[name]:
            raise ValueError(f"{folder}: {name} = {log[name]}")
    if (cycles, ones) != count(trace):
        raise ValueError(f"{folder}: the bench's counts differ from the trace's")

    figures = {"accesses": len(trace), "write_share": log["writes"] / len(trace)}
    for name in ("flipped", "plain"):
        values = shares(cycles, ones[name])
        index, value = worst(values)
        figures[f"worst_{name}_pct"] = 100 * value
        figures[f"worst_{name}_cell"] = f"word {index // BITS} bit {index % BITS}"
        figures[f"within_10pct_{name}"] = sum(abs(share - 0.5) <= 0.1 for share in values)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of a flip-worth run: trace.txt, cells.txt and vvp.log")
    arguments = parser.parse_args()
    try:
        figures = summary(arguments.run)
    except (OSError, ValueError) as error:
        sys.exit(f"flip_worth: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
