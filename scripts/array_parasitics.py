#!/usr/bin/env python3
"""Bitline and wordline parasitics of the extracted array, and bitline coupling between columns."""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "scripts"))

import igurin_array as array
import pair_parasitics
from pair_parasitics import Missing, subcircuit_elements, value_of

DEFAULT = "build/signoff/igurin_array/netlists/igurin_array.spice"
CELL = "igurin_array"
COUPLING_MAX_FF = 1.0


def parent(node):
    """The net of a node; a resistive extraction splits a net into NET__... pieces."""
    return node.split("__")[0]


def read_netlist(path):
    """Wiring capacitance between nets as {(net, net): farad}, each net's total, and the
    resistors of each net as {net: [(node, node, ohm)]}."""
    pairs, totals, resistors = defaultdict(float), defaultdict(float), defaultdict(list)
    for words in subcircuit_elements(path, CELL):
        head = words[0].lower()
        if head[0] == "c" and len(words) >= 4:
            first, second = parent(words[1]), parent(words[2])
            if first == second:
                continue
            value = value_of(words[3])
            pairs[tuple(sorted((first, second)))] += value
            totals[first] += value
            totals[second] += value
        elif head[0] == "r" and len(words) >= 4:
            net = parent(words[1])
            if parent(words[2]) != net:
                raise Missing(f"resistor {words[0]} joins two nets")
            resistors[net].append((words[1], words[2], value_of(words[3])))
    if not pairs:
        raise Missing(f"no capacitance of {CELL} in {path}")
    return pairs, totals, resistors


def farthest_resistance(port, edges):
    """Largest effective resistance from the port to any device terminal of its net."""
    nodes = sorted({node for edge in edges for node in edge[:2]})
    if port not in nodes:
        raise Missing(f"the resistors of {port} do not reach its port")
    index = {node: i for i, node in enumerate(nodes)}
    laplacian = np.zeros((len(nodes), len(nodes)))
    for first, second, ohm in edges:
        a, b = index[first], index[second]
        laplacian[[a, b], [a, b]] += 1 / ohm
        laplacian[a, b] -= 1 / ohm
        laplacian[b, a] -= 1 / ohm

    # ground the port and solve for each terminal's resistance to it
    keep = [i for i, node in enumerate(nodes) if node != port]
    reduced = np.linalg.inv(laplacian[np.ix_(keep, keep)])
    return max(reduced[k, k] for k, i in enumerate(keep) if "xt" in nodes[i].split("__")[-1])


def pair_net(column, kind):
    """The pair's net for a bitline of a logical column; each pair serves four columns."""
    side, place = (("L", "0"), ("L", "1"), ("R", "0"), ("R", "1"))[column % 4]
    return f"{kind}{place}{side}".lower()


def report(pairs, totals, resistors, pair_caps=None, out=sys.stdout):
    # wiring only: the device capacitance stays in the transistor models
    slots = [column for column, _ in array.slots()]
    print("column  BL fF   BLB fF  to neighbouring columns, array and pair, fF", file=out)
    worst = 0.0
    for slot, column in enumerate(slots):
        coupling = {}
        for kind in ("BL", "BLB"):
            total = 0.0
            for other in (slot - 1, slot + 1):
                if not 0 <= other < len(slots):
                    continue
                for other_kind in ("BL", "BLB"):
                    total += pairs.get(tuple(sorted((f"{kind}{column}", f"{other_kind}{slots[other]}"))), 0.0)
                    if pair_caps is not None and slot // 4 == other // 4:
                        key = tuple(sorted((pair_net(column, kind), pair_net(slots[other], other_kind))))
                        total += pair_caps.get(key, 0.0)
            coupling[kind] = total
        worst = max(worst, *coupling.values())
        print(f"{column:6d}  {totals[f'BL{column}'] * 1e15:6.2f}  {totals[f'BLB{column}'] * 1e15:6.2f}  "
              f"BL {coupling['BL'] * 1e15:.3f}  BLB {coupling['BLB'] * 1e15:.3f}", file=out)
    if pair_caps is None:
        print("the pair's share is left out: no pair netlist was read", file=out)

    print("row  WL fF   WL ohm  RC ps", file=out)
    for row in range(array.ROWS):
        net = f"WL{row}"
        farad = totals[net]
        if resistors.get(net):
            ohm = farthest_resistance(net, resistors[net])
            print(f"{row:3d}  {farad * 1e15:6.2f}  {ohm:7.1f}  {ohm * farad * 1e12:5.2f}", file=out)
        else:
            print(f"{row:3d}  {farad * 1e15:6.2f}  no resistance extracted", file=out)

    over = worst * 1e15 > COUPLING_MAX_FF
    print(f"worst bitline to neighbouring columns: {worst * 1e15:.3f} fF {'OVER' if over else 'ok'} "
          f"(at most {COUPLING_MAX_FF:g} fF)", file=out)
    return over


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default=DEFAULT)
    parser.add_argument("--pair", help="the extracted pair's netlist, whose coupling is added")
    args = parser.parse_args(argv)
    try:
        pairs, totals, resistors = read_netlist(args.netlist)
        pair_caps = pair_parasitics.read_netlist(args.pair) if args.pair else None
        over = report(pairs, totals, resistors, pair_caps)
    except (Missing, ValueError) as error:
        print(f"array_parasitics: {error}", file=sys.stderr)
        return 2
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())
