#!/usr/bin/env python3
"""Stepped bench: one macro deck at one corner, run again at a smaller maximum step if ngspice stops it.

The deck's figures are the names that its control block prints; the bench prints them with the step
that gave them and the run's cost."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from command_bench import (RunError, cost_lines, rooted, run_main, run_stepped, signoff_paths,  # noqa: E402
                           with_includes, without_drawn)

PRINTED = re.compile(r"^print\s+([A-Za-z_]\w*)\s*$", re.MULTILINE)


def printed_names(deck_text):
    """The figures that the deck prints, end_ns apart, which the retry reads for the run's end."""
    printed = PRINTED.findall(deck_text)
    names = [name for name in printed if name != "end_ns"]
    if "end_ns" not in printed:
        raise RunError("the deck does not print end_ns")
    if not names:
        raise RunError("the deck prints no figures")
    if len(set(names)) != len(names):
        raise RunError("the deck prints a figure twice")
    return names


def deck_text(path, header, netlist):
    return rooted(with_includes(without_drawn(path.read_text()), header, netlist))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=Path, help="the deck, from the project's root")
    args = parser.parse_args(argv)
    header, netlist, folder = signoff_paths()
    path = args.deck if args.deck.is_absolute() else ROOT / args.deck
    text = deck_text(path, header, netlist)
    result = run_stepped(path.stem, text, folder, printed_names(text))
    for name, value in result.figures.items():
        print(f"{name} = {value:.7g}")
    for line in cost_lines(result):
        print(line)


if __name__ == "__main__":
    run_main(main, "stepped")
