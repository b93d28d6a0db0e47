#!/usr/bin/env python3
"""Pattern bench: the segment decks at one corner, side by side, with their bit errors summed."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from command_bench import (TMAX_NS, RunError, cost_lines, rooted, run_main, run_stepped,  # noqa: E402
                           signoff_paths, simulate, with_includes, without_drawn)

SEGMENTS = sorted((ROOT / "benches").glob("pattern_[0-9]*.sp"), key=lambda path: int(path.stem.split("_")[1]))

# start_wrong counts the state nodes that the operating point left off their intended level
COUNTS = ["errors", "errors_margin", "start_wrong"]


def whole_counts(figures):
    for name, value in figures.items():
        if value < 0 or value != int(value):
            raise RunError(f"{name} = {value:g} is no count of bits")


def run_segment(name, deck_text, folder, run=simulate, tmax_settings=TMAX_NS):
    """The segment at each maximum step in turn, until one gives its figures."""
    return run_stepped(name, deck_text, folder, COUNTS, whole_counts, run, tmax_settings)


def segment_texts(header, netlist):
    return {path.stem.replace("pattern", "segment"): rooted(with_includes(without_drawn(path.read_text()),
                                                                          header, netlist))
            for path in SEGMENTS}


def run_segments(texts, folder, run=simulate, tmax_settings=TMAX_NS):
    """Every segment on its own thread; a segment without figures is reported after the others finish."""
    with ThreadPoolExecutor(max_workers=len(texts)) as pool:
        futures = {name: pool.submit(run_segment, name, text, folder, run, tmax_settings)
                   for name, text in texts.items()}
    results, failures = {}, []
    for name, future in futures.items():
        try:
            results[name] = future.result()
        except RunError as error:
            failures.append(str(error))
    if failures:
        raise RunError("; ".join(failures))
    return results


def summary(results):
    lines = []
    for name, result in results.items():
        lines += cost_lines(result, f"{name}_") + [
            f"{name}_errors = {result.figures['errors']:.0f}",
            f"{name}_errors_margin = {result.figures['errors_margin']:.0f}",
            f"{name}_start_wrong = {result.figures['start_wrong']:.0f}",
        ]
    for count in COUNTS:
        lines.append(f"{count} = {sum(result.figures[count] for result in results.values()):.0f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    # the stand-in outside CI repeats stopped segments at its own steps
    parser.add_argument("--tmax", type=float, nargs="+", default=list(TMAX_NS), help="maximum steps in ns, in turn")
    parser.add_argument("--segments", type=int, nargs="+", help="segment numbers, all by default")
    args = parser.parse_args(argv)
    header, netlist, folder = signoff_paths()
    if not SEGMENTS:
        raise RunError("no segment decks in benches/")
    texts = segment_texts(header, netlist)
    if args.segments:
        missing = [number for number in args.segments if f"segment_{number}" not in texts]
        if missing:
            raise RunError(f"no segment {missing}")
        texts = {f"segment_{number}": texts[f"segment_{number}"] for number in args.segments}
    for line in summary(run_segments(texts, folder, tmax_settings=tuple(args.tmax))):
        print(line)


if __name__ == "__main__":
    run_main(main, "pattern")
