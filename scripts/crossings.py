#!/usr/bin/env python3
"""Run each block's shortest bench once at the crossings of the corner ranges and write doc/crossings.rst."""

import argparse
import datetime
import math
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

CONFIG = "crossings/igurin_crossings.toml"
LIMITS = "signoff/igurin.toml"
REPORT = "doc/crossings.rst"
RUNS = "build/crossings"

BLOCKS = [
    ("bitcell", "snm", "read noise margin of one cell"),
    ("precharge, column mux and write driver", "write_margin", "one bit written through the mux into a loaded column"),
    ("sense amplifier", "sa_op", "operating point and gain of the cascade"),
    ("row decoder", "decoder", "all 16 addresses with wordline loads"),
    ("input latch", "hold", "hold time after the rising clock edge"),
    ("output latch", "standby_split",
     "standby current of each block with the output latches holding (their reads are in cycle_6ns)"),
    ("sense timer and control", "control", "access pulse, sense delay and margin ratio"),
    ("sense timer and control", "short_cycle", "pulses at the 6 ns cycle"),
    ("macro", "cycle_6ns", "writes and reads back to back at the 6 ns cycle"),
]

STOPS = re.compile(r"timestep too small|simulation\(s\) aborted|interrupted due to error|^\s*(error|fatal)\b(?!\s*=)",
                   re.IGNORECASE | re.MULTILINE)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.MULTILINE)
CPU = re.compile(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)")
KIT_PASSIVES = re.compile(r"\b(cap_cmim|cap_rfcmim|rsil|rppd|rhigh|npn13g2\w*|pnpmpa)\b", re.IGNORECASE)


@dataclass
class Row:
    name: str
    bench: str
    quantity: str
    low: float | None = None
    high: float | None = None
    unit: str = ""
    stretch: bool = False

    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}{unit}"
        if self.low is not None:
            return f"at least {self.low:g}{unit}"
        if self.high is not None:
            return f"at most {self.high:g}{unit}"
        return "none"


@dataclass
class Run:
    block: str
    bench: str
    corner: str
    values: dict = field(default_factory=dict)
    stop: str = ""
    cpu: float | None = None
    finished: float | None = None


@dataclass
class Verdict:
    row: Row
    figure: float | None
    status: str
    note: str = ""


def read_config(path, root):
    """A configuration with its includes, each list of tables joined in the order read."""
    table = tomllib.loads((root / path).read_text())
    merged = {}
    for name in ([table["include"]] if isinstance(table.get("include"), str) else table.get("include", [])):
        for key, value in read_config(name, root).items():
            merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    for key, value in table.items():
        if key != "include":
            merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    return merged


def rows(config):
    found = []
    for spec in config.get("spec", []):
        bench, _, quantity = spec["figure"].partition(".")
        if not quantity or ("min" not in spec and "max" not in spec):
            continue
        found.append(Row(spec["name"], bench, quantity, spec.get("min"), spec.get("max"),
                         spec.get("unit", ""), spec.get("stretch", False)))
    return found


def own_corners(path, root):
    return [corner["name"] for corner in tomllib.loads((root / path).read_text()).get("corner", [])]


def printed_values(text):
    """Every 'name = number' line of a log, with a value that does not read as a number kept as nan."""
    values = {}
    for name, word in VALUE.findall(text):
        try:
            number = float(word)
        except ValueError:
            number = math.nan
        values.setdefault(name, []).append(number)
    return values


def stop_reason(text):
    match = STOPS.search(text)
    return match.group(0).strip() if match else ""


def judge(row, run):
    if run.stop:
        return Verdict(row, None, "stopped", run.stop)
    numbers = run.values.get(row.quantity)
    if not numbers:
        return Verdict(row, None, "stopped", f"{row.quantity} not printed")
    if not all(math.isfinite(number) for number in numbers):
        return Verdict(row, None, "stopped", f"{row.quantity} not a number")
    slack = [min(number - row.low if row.low is not None else math.inf,
                 row.high - number if row.high is not None else math.inf) for number in numbers]
    worst = numbers[slack.index(min(slack))]
    return Verdict(row, worst, "met" if min(slack) >= 0 else "missed")


def simulate(bench, corner, root):
    out = root / RUNS / f"{bench}.{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(out)]
    started = time.time()
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    (root / RUNS).mkdir(parents=True, exist_ok=True)
    (root / RUNS / f"{bench}.{corner}.out").write_text(result.stdout + result.stderr)
    print(f"{bench} {corner}: {time.time() - started:.0f} s, exit {result.returncode}", flush=True)
    return out


def collect(block, bench, corner, root):
    """The figures of one run from its folder; a run without a log counts as stopped."""
    run = Run(block, bench, corner)
    logs = sorted((root / RUNS / f"{bench}.{corner}" / "spec" / bench).glob("*/run.log"))
    if not logs:
        summary = root / RUNS / f"{bench}.{corner}.out"
        lines = summary.read_text().strip().splitlines() if summary.exists() else []
        run.stop = "no run log" + (f" ({lines[-1][:120]})" if lines else "")
        return run
    text = "\n".join(log.read_text(errors="replace") for log in logs)
    run.values = printed_values(text)
    run.stop = stop_reason(text)
    times = [float(number) for number in CPU.findall(text)]
    run.cpu = sum(times) if times else None
    run.finished = max(log.stat().st_mtime for log in logs)
    return run


def commit(root):
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True, text=True)
    name = head.stdout.strip() or "unknown"
    return name + (", with uncommitted changes" if dirty.stdout.strip() else "")


def figure_text(verdict):
    if verdict.figure is None:
        return "none"
    unit = f" {verdict.row.unit}" if verdict.row.unit else ""
    return f"{verdict.figure:.4g}{unit}"


def table(header, lines):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header] + lines:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" for cell in line[1:]]
    return out + [""]


def uses_kit_passives(root):
    return any(KIT_PASSIVES.search(path.read_text()) for path in sorted((root / "circuit").glob("*.sp")))


def drawn_cells(config):
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    return f", with {', '.join(drawn)} from its extracted layout" if drawn else ""


def report(runs, verdicts, corners, config, date, revision, passives=True):
    by_name = {corner["name"]: corner for corner in config.get("corner", [])}
    text = ["Crossings", "=========", ""]
    text += [
        "The corners ss_cold and ff_hot pair slow transistors with the cold end, the low supply and worst-case "
        "passives, and fast transistors with the hot end, the high supply and best-case passives. "
        "The crossings below break those pairings. Each block's shortest bench is run once at each of them, "
        "without mismatch, and every figure that a row of the configuration bounds is judged against that row, "
        "also where the row itself names fewer corners. A run that ngspice stops, or that prints no figure, "
        "counts as stopped. The slow, cold, 1.08 V crossing is the locked corner ss_cold and is run in CI. "
        "The macro's bench is its shortest run that both writes and reads, and the control has two benches "
        "of about the same cost, which are both run.",
        "",
    ]
    if not passives:
        text += [
            "The circuits contain no kit resistor, capacitor or bipolar device. Their wire loads are plain "
            "capacitors, and the extracted wiring of a drawn cell has one value at every corner. The crossings "
            "of passives against transistors therefore change nothing in these netlists.",
            "",
        ]
    text += [
        f"The runs below were made on {date} at commit {revision}, on the schematics{drawn_cells(config)}. "
        "``make crossings`` repeats them and rewrites this page.",
        "",
        "Corners",
        "-------",
        "",
    ]
    text += table(["Crossing", "Process", "VDD (V)", "Temperature (C)", "Passives (res, cap, hbt)"],
                  [[name, by_name[name]["process"], f"{by_name[name]['vdd']:g}", f"{by_name[name]['temp']:g}",
                    ", ".join(by_name[name].get(key, "typ") for key in ("res", "cap", "hbt"))] for name in corners])
    text += ["Benches", "-------", ""]
    text += table(["Block", "Bench", "What it runs"], [[block, bench, what] for block, bench, what in BLOCKS])
    text += ["Results", "-------", ""]
    blocks = {bench: block for block, bench, _ in BLOCKS}
    text += table(["Block", "Bench", "Crossing", "Row", "Figure", "Limit", "Result"],
                  [[blocks[verdict_bench], verdict_bench, corner, verdict.row.name + " (stretch)" * verdict.row.stretch,
                    figure_text(verdict), verdict.row.limit(),
                    verdict.status + (f" ({verdict.note})" if verdict.note else "")]
                   for verdict_bench, corner, verdict in verdicts])
    text += ["CPU time", "--------", "", "Total analysis time that ngspice reports for each run.", ""]
    text += table(["Bench", "Crossing", "CPU (s)"],
                  [[run.bench, run.corner, f"{run.cpu:.0f}" if run.cpu is not None else "none"] for run in runs])
    return "\n".join(text).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=".", help="project root")
    parser.add_argument("--only", default="", help="benches to run, with commas between them")
    parser.add_argument("--no-run", action="store_true", help="judge the runs already in build/crossings")
    args = parser.parse_args(argv)
    root = Path(args.root).resolve()

    config = read_config(CONFIG, root)
    limits = rows(read_config(LIMITS, root))
    corners = own_corners(CONFIG, root)
    chosen = [entry for entry in BLOCKS if not args.only or entry[1] in args.only.split(",")]

    runs, verdicts = [], []
    for block, bench, _ in chosen:
        for corner in corners:
            if not args.no_run:
                simulate(bench, corner, root)
            run = collect(block, bench, corner, root)
            runs.append(run)
            bench_rows = [row for row in limits if row.bench == bench]
            if not bench_rows:
                unbounded = Verdict(Row("none", bench, ""), None, "stopped", "no row bounds this bench")
                verdicts.append((bench, corner, unbounded))
            verdicts += [(bench, corner, judge(row, run)) for row in bench_rows]

    finished = [run.finished for run in runs if run.finished]
    date = datetime.date.fromtimestamp(max(finished)) if finished else datetime.date.today()
    (root / REPORT).write_text(report(runs, verdicts, corners, config, date.isoformat(), commit(root), uses_kit_passives(root)))
    failed = [verdict for _, _, verdict in verdicts if verdict.status != "met" and not verdict.row.stretch]
    print(f"{len(verdicts) - len(failed)} met, {len(failed)} missed or stopped; see {REPORT}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
