#!/usr/bin/env python3
"""Coupling and capacitance match of the extracted column pair."""

import argparse
import re
import sys
from collections import defaultdict

DEFAULT = "build/signoff/igurin_column_pair/netlists/igurin_column_pair.spice"
CELL = "igurin_column_pair"

COUPLING_MAX_FF = 1.0
MATCH_MAX = 0.03

# slice net names after LVS, with {side} the port suffix and {inst} the slice instance
BITLINES = ["BL0{side}", "BLB0{side}", "BL1{side}", "BLB1{side}"]
DATA_LINES = ["{inst}_dl", "{inst}_dlb"]
PAIRS = [
    ("BL0{side}", "BLB0{side}"),
    ("BL1{side}", "BLB1{side}"),
    ("{inst}_dl", "{inst}_dlb"),
    ("{inst}_xsa_s1", "{inst}_xsa_s1b"),
    ("{inst}_xsa_da", "{inst}_xsa_db"),
    ("{inst}_xsa_ta", "{inst}_xsa_tb"),
    ("SO{side}", "SOB{side}"),
    ("{inst}_wd", "{inst}_wdb"),
]
SLICES = {"L": "xleft", "R": "xright"}

# columns from left to right across the pair, the right slice being mirrored
COLUMNS = [("L", "0"), ("L", "1"), ("R", "1"), ("R", "0")]

UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class Missing(Exception):
    pass


def value_of(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([afpnum]?)[fF]?", text)
    if not match:
        raise ValueError(f"unreadable capacitance {text!r}")
    number = float(match.group(1))
    return number * UNITS[match.group(2).lower()] if match.group(2) else number


def subcircuit_elements(path, cell):
    """The element lines of one subcircuit of a netlist, as lists of words, continuation lines joined."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise Missing(f"cannot read the extracted netlist {path}: {error.strerror}")
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    inside, found, elements = False, False, []
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside = found = True
        elif head == ".ends":
            inside = False
        elif inside:
            elements.append(words)
    if not found:
        raise Missing(f"no subcircuit {cell} in {path}")
    return elements


def read_netlist(path):
    """Capacitances of the pair's subcircuit, as {(net, net): farad} with nets in lower case."""
    caps = defaultdict(float)
    for words in subcircuit_elements(path, CELL):
        if words[0].lower().startswith("c") and len(words) >= 4:
            first, second = words[1].lower(), words[2].lower()
            if first != second:
                caps[tuple(sorted((first, second)))] += value_of(words[3])
    if not caps:
        raise Missing(f"no capacitance in subcircuit {CELL} of {path}")
    return caps


class Pair:
    def __init__(self, caps):
        self.caps = caps
        self.total = defaultdict(float)
        for (first, second), value in caps.items():
            self.total[first] += value
            self.total[second] += value

    def net(self, template, side):
        name = template.format(side=side, inst=SLICES[side]).lower()
        if name not in self.total:
            raise Missing(f"net {name} has no extracted capacitance")
        return name

    def coupling(self, first, second):
        return self.caps.get(tuple(sorted((first, second))))


def report(caps, out=sys.stdout):
    pair = Pair(caps)
    missed = []

    # a pair of nets with no capacitor between them is printed as none, never as zero
    def row(text, value):
        if value is None:
            print(f"{text:<40} {'none':>8}    ok", file=out)
            return
        value *= 1e15
        ok = value <= COUPLING_MAX_FF
        if not ok:
            missed.append(text.strip())
        print(f"{text:<40} {value:8.3f} fF {'ok' if ok else 'OVER'} (at most {COUPLING_MAX_FF:g})", file=out)

    print("data line to bitline coupling", file=out)
    for side in SLICES:
        for data in DATA_LINES:
            for bit in BITLINES:
                first, second = pair.net(data, side), pair.net(bit, side)
                row(f"  {first} - {second}", pair.coupling(first, second))

    print("bitline to neighbouring column coupling", file=out)
    for (side_a, column_a), (side_b, column_b) in zip(COLUMNS, COLUMNS[1:]):
        for bit_a in ("BL{column}{side}", "BLB{column}{side}"):
            for bit_b in ("BL{column}{side}", "BLB{column}{side}"):
                first = pair.net(bit_a.replace("{column}", column_a), side_a)
                second = pair.net(bit_b.replace("{column}", column_b), side_b)
                row(f"  {first} - {second}", pair.coupling(first, second))

    print("true and complement total capacitance, fF", file=out)
    for side in SLICES:
        for true, complement in PAIRS:
            first, second = pair.net(true, side), pair.net(complement, side)
            a, b = pair.total[first] * 1e15, pair.total[second] * 1e15
            mismatch = abs(a - b) / ((a + b) / 2)
            ok = mismatch <= MATCH_MAX
            if not ok:
                missed.append(f"{first}/{second}")
            print(f"  {first + ' / ' + second:<38} {a:8.3f} {b:8.3f} {100 * mismatch:5.1f} % "
                  f"{'ok' if ok else 'OVER'} (at most {100 * MATCH_MAX:g} %)", file=out)
    return missed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default=DEFAULT)
    args = parser.parse_args(argv)
    try:
        missed = report(read_netlist(args.netlist))
    except (Missing, ValueError) as error:
        print(f"pair_parasitics: {error}", file=sys.stderr)
        return 2
    if missed:
        print(f"pair_parasitics: {len(missed)} rows over their target: {', '.join(missed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
