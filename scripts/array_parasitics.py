#!/usr/bin/env python3
"""Bitline and wordline capacitance of the extracted array, and coupling between columns."""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "scripts"))

import igurin_array as array
from pair_parasitics import Missing, value_of

DEFAULT = "build/signoff/igurin_array/netlists/igurin_array.spice"
CELL = "igurin_array"
COUPLING_MAX_FF = 1.0


def read_netlist(path):
    """Wiring capacitances of the array, as {(net, net): farad} and each net's total."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise Missing(f"cannot read the extracted netlist {path}: {error.strerror}")
    pairs, totals, found = defaultdict(float), defaultdict(float), False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", CELL]:
            found = True
        if found and words and words[0][0] in "cC" and len(words) >= 4:
            value = value_of(words[3])
            pairs[tuple(sorted(words[1:3]))] += value
            totals[words[1]] += value
            totals[words[2]] += value
    if not found or not pairs:
        raise Missing(f"no capacitance of {CELL} in {path}")
    return pairs, totals


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default=DEFAULT)
    args = parser.parse_args(argv)
    try:
        pairs, totals = read_netlist(args.netlist)
    except Missing as error:
        print(f"array_parasitics: {error}", file=sys.stderr)
        return 2

    # wiring only: the device capacitance stays in the transistor models
    columns = [column for column, _ in array.slots()]
    print("column  BL fF   BLB fF  to neighbours fF")
    worst = 0.0
    for slot, column in enumerate(columns):
        own = {f"BL{column}", f"BLB{column}"}
        neighbours = {f"{kind}{columns[other]}" for other in (slot - 1, slot + 1) if 0 <= other < len(columns)
                      for kind in ("BL", "BLB")}
        coupling = {net: sum(pairs.get(tuple(sorted((net, other))), 0.0) for other in neighbours) for net in own}
        worst = max(worst, *coupling.values())
        print(f"{column:6d}  {totals[f'BL{column}'] * 1e15:6.2f}  {totals[f'BLB{column}'] * 1e15:6.2f}  "
              f"BL {coupling[f'BL{column}'] * 1e15:.3f}  BLB {coupling[f'BLB{column}'] * 1e15:.3f}")
    wordlines = [totals[f"WL{row}"] * 1e15 for row in range(array.ROWS)]
    print(f"wordline fF: {min(wordlines):.2f} to {max(wordlines):.2f}")
    over = worst * 1e15 > COUPLING_MAX_FF
    print(f"worst bitline to neighbouring column: {worst * 1e15:.3f} fF {'OVER' if over else 'ok'} "
          f"(at most {COUPLING_MAX_FF} fF with the pair)")
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())
