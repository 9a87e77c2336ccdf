#!/usr/bin/env python3
"""Writes a synthetic register-file trace of a small 16-bit integer core, one access a line."""

import argparse
import dataclasses
import pathlib
import random

WORDS = 16
MASK = 0xFFFF
STACK_POINTER = 15
LINK = 14
GENERAL = list(range(14))
STACK_TOP = 0x7F00
DATA_BASE = (0x2000, 0x3F00)       # data RAM that the kernels walk
CODE_BASE = (0x0100, 0x0F00)       # return addresses of the call sites
CALL_SITES = 24
SEED = 20261225
ACCESSES = 1_000_000


@dataclasses.dataclass
class Access:
    write: bool
    address: int
    data: int = 0

    def line(self):
        return f"{int(self.write)} {self.address:x} {self.data & MASK:04x}"


class Core:
    """Register contents and the accesses that each instruction makes, reads first."""

    def __init__(self, rng):
        self.rng = rng
        self.registers = [0] * WORDS
        self.trace = []
        self.call_sites = [rng.randrange(*CODE_BASE) & ~1 for _ in range(CALL_SITES)]

    def read(self, *sources):
        for source in sources:
            self.trace.append(Access(False, source))
        return [self.registers[source] for source in sources]

    def write(self, target, value):
        value &= MASK
        self.registers[target] = value
        self.trace.append(Access(True, target, value))

    def op(self, target, sources, result):
        """One instruction: its operands are read, then its result is written."""
        values = self.read(*sources)
        self.write(target, result(*values))

    # VALUES
    def sample(self, scale):
        """A small signed integer, as a sensor sample, a weight or a product of two."""
        magnitude = int(self.rng.expovariate(1 / scale))
        return -magnitude if self.rng.random() < 0.5 else magnitude

    def pointer(self):
        return self.rng.randrange(*DATA_BASE) & ~1

    # CALLS
    def call(self, saved, leaf=True):
        """The call writes the link register, and the callee pushes what it must keep: the registers that it
        uses and, unless it is a leaf, the link register too."""
        self.write(LINK, self.rng.choice(self.call_sites))
        pushed = saved + ([] if leaf else [LINK])
        frame = 2 * len(pushed)
        self.op(STACK_POINTER, [STACK_POINTER], lambda sp: sp - frame)
        for register in pushed:
            self.read(STACK_POINTER, register)
        return pushed, [self.registers[register] for register in pushed], frame

    def ret(self, pushed, values, frame):
        for register, value in zip(pushed, values):
            self.read(STACK_POINTER)
            self.write(register, value)
        self.op(STACK_POINTER, [STACK_POINTER], lambda sp: sp + frame)
        self.read(LINK)

    # KERNELS
    def dot(self, n, p, q, acc, x, w):
        self.write(n, self.rng.randint(4, 64))
        self.write(p, self.pointer())
        self.write(q, self.pointer())
        self.write(acc, 0)
        while True:
            self.op(x, [p], lambda _: self.sample(30))
            self.op(w, [q], lambda _: self.sample(12))
            self.op(x, [x, w], lambda a, b: a * b)
            self.op(acc, [acc, x], lambda a, b: a + b)
            self.op(p, [p], lambda a: a + 2)
            self.op(q, [q], lambda a: a + 2)
            self.op(n, [n], lambda a: a - 1)
            if self.read(n)[0] == 0:
                break

    def scale(self, n, p, q, x, shift):
        self.write(n, self.rng.randint(8, 128))
        self.write(p, self.pointer())
        self.write(q, self.pointer())
        self.write(shift, self.rng.randint(1, 4))
        while True:
            self.op(x, [p], lambda _: self.sample(200))
            self.op(x, [x, shift], lambda a, b: (a - (1 << 16) if a & 0x8000 else a) >> b)
            self.read(q, x)
            self.op(p, [p], lambda a: a + 2)
            self.op(q, [q], lambda a: a + 2)
            self.op(n, [n], lambda a: a - 1)
            if self.read(n)[0] == 0:
                break

    def search(self, n, p, key, x, flag):
        self.write(n, self.rng.randint(4, 96))
        self.write(p, self.pointer())
        self.write(key, self.sample(40))
        while True:
            self.op(x, [p], lambda _: self.sample(40))
            self.op(flag, [x, key], lambda a, b: int(a == b))
            if self.read(flag)[0]:
                break
            self.op(p, [p], lambda a: a + 2)
            self.op(n, [n], lambda a: a - 1)
            if self.read(n)[0] == 0:
                break

    def checksum(self, n, p, x, hash_):
        self.write(n, self.rng.randint(8, 64))
        self.write(p, self.pointer())
        self.write(hash_, MASK)
        while True:
            self.op(x, [p], lambda _: self.rng.randrange(256))
            self.op(hash_, [hash_, x], lambda h, a: ((h << 1) | (h >> 15)) ^ a)
            self.op(p, [p], lambda a: a + 1)
            self.op(n, [n], lambda a: a - 1)
            if self.read(n)[0] == 0:
                break

    def run(self, accesses):
        # Boot code clears every register, so each cell holds a known value from the first accesses on.
        for register in range(WORDS):
            self.write(register, 0)
        self.write(STACK_POINTER, STACK_TOP)
        # Each kernel with the number of registers that it uses and its weight in the mix.
        kernels = [(self.dot, 6, 40), (self.scale, 5, 25), (self.search, 5, 20), (self.checksum, 4, 15)]
        while len(self.trace) < accesses:
            kernel, uses, _ = self.rng.choices(kernels, weights=[k[2] for k in kernels])[0]
            roles = self.rng.sample(GENERAL, uses)

            # A kernel saves half of the registers that it uses, and now and then runs under an outer call.
            nested = self.rng.random() < 0.3
            outer = self.call([], leaf=False) if nested else None
            inner = self.call(roles[: uses // 2])
            kernel(*roles)
            self.ret(*inner)
            if nested:
                self.ret(*outer)
        return self.trace


def generate(seed=SEED, accesses=ACCESSES):
    return Core(random.Random(seed)).run(accesses)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--accesses", type=int, default=ACCESSES, help="least number of accesses")
    parser.add_argument("--out", required=True, help="trace file: write flag, address and data in hex, one access a line")
    arguments = parser.parse_args()
    trace = generate(arguments.seed, arguments.accesses)
    path = pathlib.Path(arguments.out)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(access.line() + "\n" for access in trace))
    writes = sum(access.write for access in trace)
    print(f"accesses = {len(trace)}")
    print(f"writes = {writes}")
    print(f"write_share = {writes / len(trace):.4f}")


if __name__ == "__main__":
    main()
