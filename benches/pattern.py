#!/usr/bin/env python3
"""Pattern bench: the segment decks at one corner, side by side, with their bit errors summed."""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from command_bench import (RunError, parse_figures, rooted, run_main, signoff_paths, simulate,  # noqa: E402
                           with_includes, without_drawn)

SEGMENTS = sorted((ROOT / "benches").glob("pattern_[0-9]*.sp"), key=lambda path: int(path.stem.split("_")[1]))

# A stop depends on the step sequence, so a stopped segment is run again with only the maximum step
# smaller, at ngspice's default tolerances. The first entry is the deck's own step.
TMAX_NS = (0.1, 0.05)

# start_wrong counts the state nodes that the operating point left off their intended level
COUNTS = ["errors", "errors_margin", "start_wrong"]
TRAN = re.compile(r"^\.tran\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)
FAULT = re.compile(r"^(?:error\b|.*timestep too small|warning: (?:upper|lower) limit)", re.IGNORECASE | re.MULTILINE)
USAGE = {
    "analysis_s": "Total analysis time (seconds)",
    "transient_s": "Transient analysis time",
    "points": "Accepted timepoints",
    "rejected": "Rejected timepoints",
    "iterations": "Total iterations",
}


@dataclass
class Result:
    tmax_ns: float
    figures: dict
    usage: dict
    cpu_s: float


def nanoseconds(text):
    match = re.fullmatch(r"([-+0-9.eE]+)n", text)
    if not match:
        raise RunError(f"time {text!r} is not in ns")
    return float(match.group(1))


def tran_times(deck_text):
    """Stop time and maximum step of the deck's .tran line, in ns."""
    match = TRAN.search(deck_text)
    if not match:
        raise RunError("no .tran line with a maximum step")
    return nanoseconds(match.group(2)), nanoseconds(match.group(4))


def with_tmax(deck_text, tmax_ns):
    match = TRAN.search(deck_text)
    if not match:
        raise RunError("no .tran line with a maximum step")
    step, stop, start, _ = match.groups()
    return deck_text[:match.start()] + f".tran {step} {stop} {start} {tmax_ns:g}n" + deck_text[match.end():]


def read_usage(text):
    usage = {}
    for key, label in USAGE.items():
        match = re.search(rf"^{re.escape(label)}\s*=\s*(\S+)", text, re.MULTILINE)
        if not match:
            raise RunError(f"no '{label}' in the run's rusage")
        usage[key] = float(match.group(1))
    return usage


def read_run(run, stop_ns):
    """Error counts and cost of one finished run, or RunError for a run that stopped or is garbled."""
    log = run.log.read_text()
    if run.code != 0:
        raise RunError(f"ngspice exited with {run.code}")
    fault = FAULT.search(log)
    if fault:
        raise RunError(fault.group(0).strip())
    figures = parse_figures(run.stdout, COUNTS + ["end_ns"])
    if abs(figures.pop("end_ns") - stop_ns) > 1e-6 * stop_ns:
        raise RunError(f"the run ended before {stop_ns:g} ns")
    for name, value in figures.items():
        if value < 0 or value != int(value):
            raise RunError(f"{name} = {value:g} is no count of bits")
    return figures, read_usage(log)


def run_segment(name, deck_text, folder, run=simulate, tmax_settings=TMAX_NS):
    """The segment at each maximum step in turn, until one gives its figures."""
    stop_ns, own_tmax_ns = tran_times(deck_text)
    if abs(own_tmax_ns - TMAX_NS[0]) > 1e-9:
        raise RunError(f"{name} has a maximum step of {own_tmax_ns:g} ns, not {TMAX_NS[0]:g} ns")
    reasons = []
    for tmax_ns in tmax_settings:
        attempt = run(f"{name}_tmax_{tmax_ns:g}ns", with_tmax(deck_text, tmax_ns), folder, folder)
        try:
            figures, usage = read_run(attempt, stop_ns)
        except RunError as error:
            reasons.append(f"{tmax_ns:g} ns: {error}")
            print(f"{name} at a {tmax_ns:g} ns maximum step gave no figures ({error}), see {attempt.log}",
                  file=sys.stderr)
            continue
        return Result(tmax_ns, figures, usage, attempt.cpu_s)
    raise RunError(f"{name} stopped at every maximum step ({'; '.join(reasons)})")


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
        usage = result.usage
        lines += [
            f"{name}_tmax_ns = {result.tmax_ns:g}",
            f"{name}_cpu_s = {result.cpu_s:.1f}",
            f"{name}_analysis_s = {usage['analysis_s']:.1f}",
            f"{name}_start_s = {usage['analysis_s'] - usage['transient_s']:.1f}",
            f"{name}_points = {usage['points']:.0f}",
            f"{name}_rejected = {usage['rejected']:.0f}",
            f"{name}_iterations = {usage['iterations']:.0f}",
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
