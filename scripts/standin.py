#!/usr/bin/env python3
"""Repeat the macro runs that ngspice stops in CI with other solver settings, outside CI."""

import argparse
import csv
import io
import json
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from threading import Lock

CONFIG = "signoff/igurin.toml"
BUILD = Path("build/standin")
PAGE = Path("doc/standin.rst")
JOBS = 3


@dataclass
class Run:
    name: str
    bench: str
    corner: str
    sample: int | None = None
    where: str = ""


# runs that stop in CI, with where they stopped there
RUNS = [
    Run("bl_diff_fs_hot", "bl_diff", "fs_hot", where="52.4 ns"),
    Run("bl_diff_mismatch_ss_cold_7", "bl_diff_mismatch", "ss_cold", sample=7, where="13.4 ns"),
]


@dataclass
class Setting:
    name: str
    tmax_ns: float | None = None
    options: str = ""
    about: str = ""
    default: bool = True


# tried in this order, each at or inside ngspice's default tolerances; the deck's own is run only on request
SETTINGS = [
    Setting("deck", about="the deck's own settings, as in CI", default=False),
    Setting("tmax_0.5n", tmax_ns=0.5, about="maximum step 0.5 ns"),
    Setting("tmax_0.3n", tmax_ns=0.3, about="maximum step 0.3 ns"),
    Setting("tmax_0.1n", tmax_ns=0.1, about="maximum step 0.1 ns"),
    Setting("reltol_1e-4", options="reltol=1e-4", about="reltol 1e-4 at the deck's maximum step"),
    Setting("order_1", options="maxord=1", about="first-order Gear at the deck's maximum step"),
    Setting("tmax_0.05n", tmax_ns=0.05, about="maximum step 0.05 ns"),
]

def default_settings():
    return [setting for setting in SETTINGS if setting.default]


# signoff's own run limit
MINUTES = 60

# macro nets saved for the state before a stop, by block; nets inside the extracted pair are avoided
MACRO = "xh.xdut"
PROBES = {
    "input latches": ["latch_en", "xlce.x", "xlwe.x", "xla0.x", "xla4.x"],
    "pulse latch": ["xctl.clkd", "xctl.setb", "xctl.act", "xctl.actbi", "xctl.end"],
    "control": ["pchb", "wlen", "wen", "le", "rselb0", "rselb1"],
    "row decoder": [f"wl{row}" for row in range(16)],
    "bitlines": [f"bl{column}" for column in range(4)] + [f"blb{column}" for column in range(4)],
    "sense amplifiers": ["sae"] + [f"so{bit}" for bit in range(8)] + [f"sob{bit}" for bit in range(8)],
}
BENCH_PROBES = {"bench clock and inputs": ["clk_in", "xh.clk", "xh.ce", "xh.we", "xh.a0"],
                "output latches": [f"q{bit}" for bit in range(8)]}
PROBE_FILE = "standin_probes.txt"
END_FIGURE = "standin_end_ns"

# a block is called switching when one of its nets moved this much in the last window before a stop
SWITCH_WINDOW = 0.2e-9
SWITCH_MIN_V = 0.05


def probe_nets():
    nets = []
    for block, names in PROBES.items():
        nets += [(block, f"{MACRO}.{name}") for name in names]
    for block, names in BENCH_PROBES.items():
        nets += [(block, name) for name in names]
    return nets


# deck copies

TRAN = re.compile(r"^\.tran\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)


def spice_seconds(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)", text)
    if not match:
        raise ValueError(f"unreadable time {text!r}")
    return float(match.group(1)) * scale.get(match.group(2).lower(), 1.0)


def deck_times(deck):
    """stop time and maximum step of the deck's .tran line"""
    match = TRAN.search(deck)
    if not match:
        raise ValueError("no .tran line with a maximum step")
    return spice_seconds(match.group(2)), spice_seconds(match.group(4))


def applies(setting, deck):
    """a maximum step is only tried below the deck's own"""
    _, tmax = deck_times(deck)
    return setting.tmax_ns is None or setting.tmax_ns * 1e-9 < tmax * (1 - 1e-9)


def modified_deck(deck, setting):
    match = TRAN.search(deck)
    if not match:
        raise ValueError("no .tran line with a maximum step")
    step, stop, start, tmax = match.groups()
    if setting.tmax_ns is not None:
        tmax = f"{setting.tmax_ns:g}n"

    head = []
    if setting.options:
        head.append(f".options {setting.options}")
    saved = set(re.findall(r"v\([^)]*\)", " ".join(re.findall(r"^\.save .*$", deck, re.MULTILINE))))
    extra = [f"v({net})" for _, net in probe_nets() if f"v({net})" not in saved]
    if extra:
        head.append(".save " + " ".join(extra))
    deck = deck[:match.start()] + "\n".join(head + [f".tran {step} {stop} {start} {tmax}"]) + deck[match.end():]

    # the probes and the last time point are written whether or not the run stopped
    control = deck.index("\n.control\n")
    run = deck.index("\nrun\n", control) + len("\nrun\n")
    nets = " ".join(f"v({net})" for _, net in probe_nets())
    record = [f"wrdata {PROBE_FILE} {nets}",
              f"let {END_FIGURE} = time[length(time) - 1] * 1e9",
              f"print {END_FIGURE}"]
    return deck[:run] + "\n".join(record) + "\n" + deck[run:]


def deck_probes(deck):
    """probed nets of the deck that ran, by block, since the list may have changed since"""
    match = re.search(rf"^wrdata {PROBE_FILE} (.*)$", deck, re.MULTILINE)
    if not match:
        raise ValueError("the deck writes no probes")
    blocks = {net: block for block, net in probe_nets()}
    nets = re.findall(r"v\(([^)]*)\)", match.group(1))
    return [(blocks.get(net, "other"), net) for net in nets]


def expected_figures(deck):
    control = deck[deck.index("\n.control\n"):]
    return [name for name in re.findall(r"^print\s+(\w+)\s*$", control, re.MULTILINE) if name != END_FIGURE]


# ngspice log

FIGURE = re.compile(r"^(\w+)\s+=\s+([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.MULTILINE)
STOP = re.compile(r"Timestep too small; time = ([-+0-9.eE]+), timestep = ([-+0-9.eE]+)"
                  r"(?:: trouble with node \"([^\"]+)\")?")


def parse_log(text):
    """end time, stop, CPU and errors of one ngspice log; figures are taken from signoff"""
    printed = dict(FIGURE.findall(text))
    result = {"errors": [line.strip() for line in text.splitlines() if line.startswith("Error")]}
    if END_FIGURE in printed:
        result["end_s"] = float(printed[END_FIGURE]) * 1e-9
    stop = STOP.search(text)
    if stop:
        result["stop_s"] = float(stop.group(1))
        result["stop_node"] = stop.group(3)
    for key, pattern in (("analysis_s", r"Total analysis time \(seconds\) = ([0-9.eE+-]+)"),
                         ("elapsed_s", r"Total elapsed time \(seconds\) = ([0-9.eE+-]+)")):
        match = re.search(pattern, text)
        if match:
            result[key] = float(match.group(1))
    return result


# signoff's output

def read_values(text):
    """row, where, value and netlist from signoff's spec/values.csv"""
    rows = list(csv.DictReader(io.StringIO(text)))
    if rows and not {"row", "where", "value"} <= set(rows[0]):
        raise ValueError("values.csv without row, where and value columns")
    return [{"row": row["row"], "where": row["where"], "value": float(row["value"]),
             "netlist": row.get("netlist", "")} for row in rows if row["value"] != ""]


def read_table(text):
    """row title to status, limit and worst value from signoff's spec/table.md"""
    lines = [line for line in text.splitlines() if line.startswith("|")]
    if len(lines) < 2:
        raise ValueError("table.md without a table")
    head = [cell.strip() for cell in lines[0].strip("|").split("|")]
    for needed in ("Row", "Limit", "Worst", "Status"):
        if needed not in head:
            raise ValueError(f"table.md without a {needed} column")
    table = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        entry = dict(zip(head, cells))
        table[entry["Row"]] = {"limit": entry["Limit"], "worst": entry["Worst"], "status": entry["Status"]}
    return table


def printed_line(text, bench, where):
    """figures that signoff printed for one run ('BENCH WHERE: a=1, b=2'), as signoff wrote them"""
    for line in text.splitlines():
        if line.startswith(f"{bench} {where}: "):
            pairs = line.split(": ", 1)[1].split(", ")
            # a run that gave no figures is reported on the same line with ngspice's message
            if not all(re.match(r"\w+=", pair) for pair in pairs):
                return {}
            return dict(pair.split("=", 1) for pair in pairs)
    return {}


def judge_run(parsed, expected, tstop, printed, verdicts, rows_expected):
    """completed, stopped or failed, with the reason; a partial run never completes"""
    if parsed is None:
        return "failed", "no ngspice log"
    if "stop_s" in parsed:
        return "stopped", f"time step too small at {parsed['stop_s'] * 1e9:.4g} ns"
    if "end_s" not in parsed:
        return "failed", "the run printed no end time"
    if abs(parsed["end_s"] - tstop) > 1e-12 + 1e-6 * tstop:
        return "failed", f"the run ended at {parsed['end_s'] * 1e9:.4g} ns of {tstop * 1e9:.4g} ns"
    if parsed["errors"]:
        return "failed", parsed["errors"][0]
    missing = [name for name in expected if name not in printed]
    if missing:
        return "failed", "signoff printed no " + ", ".join(missing)
    unjudged = [row for row in rows_expected if row not in verdicts]
    if unjudged:
        return "failed", "signoff judged no " + ", ".join(unjudged)
    if "analysis_s" not in parsed:
        return "failed", "no analysis time in the log"
    return "completed", ""


def read_probes(text, nets):
    """time and one value for each net, from ngspice's wrdata (a time and value pair per net)"""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * len(nets):
            raise ValueError(f"probe row with {len(fields)} fields, expected {2 * len(nets)}")
        values = [float(field) for field in fields]
        rows.append((values[0], values[1::2]))
    if not rows:
        raise ValueError("empty probe file")
    return rows


def switching_blocks(rows, nets, window=SWITCH_WINDOW, threshold=SWITCH_MIN_V):
    """blocks whose nets moved in the last window before the end, largest swing first"""
    end = rows[-1][0]
    recent = [values for moment, values in rows if moment >= end - window]
    swings = {}
    for index, (block, net) in enumerate(nets):
        column = [values[index] for values in recent]
        swing = max(column) - min(column)
        if swing >= threshold and swing > swings.get(block, (0, ""))[0]:
            swings[block] = (swing, net)
    return sorted(((swing, block, net) for block, (swing, net) in swings.items()), reverse=True)


# rows of the configuration

def config_rows(path):
    data = tomllib.loads(Path(path).read_text())
    rows = list(data.get("spec", []))
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        rows += config_rows(include)
    return rows


def bench_rows(run, rows):
    """locked rows that read the run's bench at its corner in CI"""
    chosen = []
    for row in rows:
        source = row.get("figure", "").partition(".")[0]
        if source == run.bench and run.corner in row.get("corners", [run.corner]):
            chosen.append(row)
    return chosen


def bench_name(run, setting):
    return re.sub(r"[^a-z0-9_]", "p", f"standin_{run.name}_{setting.name}".lower())


def row_name(run, setting, row):
    return f"{bench_name(run, setting)}_{row['name']}"


def row_title(row):
    return f"stand-in of {row['name']}"


def toml_value(value):
    return json.dumps(value) if isinstance(value, str) else repr(value)


def config_text(attempts, rows):
    lines = [f"include = {toml_value(CONFIG)}", ""]
    for run, setting, deck in attempts:
        bench = bench_name(run, setting)
        lines += ["[[bench]]", f"name = {toml_value(bench)}", f"deck = {toml_value(deck)}",
                  f"minutes = {MINUTES}", ""]

        # each locked row is copied onto the copy of its bench, so that signoff judges the figure
        for row in bench_rows(run, rows):
            figure = row["figure"].partition(".")[2]
            lines += ["[[spec]]", f"name = {toml_value(row_name(run, setting, row))}",
                      f"about = {toml_value(row_title(row))}", f"figure = {toml_value(f'{bench}.{figure}')}"]
            lines += [f"{key} = {toml_value(row[key])}" for key in ("min", "max", "unit", "statistic") if key in row]
            lines += [f"corners = [{toml_value(run.corner)}]", 'reason = "one stopped run repeated outside CI"']
            if run.sample is not None and "samples" in row:
                lines.append(f"samples = {sample_count(run)}")
            lines += ["stretch = true", ""]
    return "\n".join(lines)


def sample_count(run):
    # sample N of a draw has seed N, so samples 1 to N are run and sample N is read
    return max(run.sample, 2)


# running

def git(*args):
    return subprocess.run(["git", *args], capture_output=True, text=True, check=True).stdout.strip()


DESIGN = ["circuit", "benches", "layout", "signoff", "scripts/gen_array.py", "scripts/gen_benches.py"]


def design_commit(commit="HEAD"):
    """last commit up to this one that changed the design, its decks or its limits"""
    return git("log", "-1", "--format=%h", commit, "--", *DESIGN)


def commit_name():
    dirty = git("status", "--porcelain", "--", *DESIGN)
    return design_commit() + (" with uncommitted design changes" if dirty else "")


def attempt_folder(run, setting):
    return BUILD / run.name / setting.name


def attempt(run, setting, config, deck_text, rows, commit):
    bench = bench_name(run, setting)
    out = attempt_folder(run, setting)
    command = ["signoff", "sim", str(config), bench, "--corner", run.corner, "--out", str(out), "-j", "1"]
    if run.sample is not None:
        command += ["--samples", str(sample_count(run))]
    began = time.monotonic()
    done = subprocess.run(command, capture_output=True, text=True)
    wall = time.monotonic() - began
    output = done.stdout + done.stderr
    (BUILD / run.name).mkdir(parents=True, exist_ok=True)
    (BUILD / run.name / f"{setting.name}.out").write_text(output)
    result = summarise(run, setting, deck_text, rows, out, output)
    result.update(commit=commit, command=" ".join(command), wall_s=round(wall, 1), exit=done.returncode)
    (BUILD / run.name / f"{setting.name}.json").write_text(json.dumps(result, indent=1))
    return result


def summarise(run, setting, deck_text, rows, out, output):
    """one attempt, from the ngspice log of its run and signoff's files and printout"""
    bench = bench_name(run, setting)
    folder, where, line = run.corner, run.corner, run.corner
    if run.sample is not None:
        # signoff prints a mismatch set as ranges and keeps each sample's row value in values.csv
        folder, where, line = f"{run.corner}_sample_{run.sample}", f"{run.corner} sample {run.sample}", f"{run.corner} mismatch"
    tstop, _ = deck_times(deck_text)
    log = out / "spec" / bench / folder / "run.log"
    parsed = parse_log(log.read_text(errors="replace")) if log.exists() else None

    printed = printed_line(output, bench, line)
    verdicts, values = {}, {}
    try:
        table = read_table((out / "spec/table.md").read_text())
        for entry in read_values((out / "spec/values.csv").read_text()):
            if entry["where"] == where:
                values[entry["row"]] = entry
    except (OSError, ValueError):
        table = {}
    rows_expected = []
    for row in bench_rows(run, rows):
        name = row_name(run, setting, row)
        rows_expected.append(row["name"])
        if row_title(row) in table and name in values:
            verdicts[row["name"]] = {"value": values[name]["value"], "netlist": values[name]["netlist"],
                                     **table[row_title(row)]}
    status, reason = judge_run(parsed, expected_figures(deck_text), tstop, printed, verdicts, rows_expected)

    result = {"run": run.name, "setting": setting.name, "status": status, "reason": reason,
              "printed": {name: value for name, value in printed.items() if name != END_FIGURE},
              "rows": verdicts if status == "completed" else {}, "blocks": []}
    if parsed:
        for key in ("analysis_s", "elapsed_s", "stop_s", "stop_node"):
            if parsed.get(key) is not None:
                result[key] = parsed[key]
    if run.sample is not None:
        logs = [parse_log(path.read_text(errors="replace")) for path in sorted((out / "spec" / bench).glob("*/run.log"))]
        result["analysis_all_s"] = round(sum(entry.get("analysis_s", 0.0) for entry in logs), 1)
        result["samples_stopped"] = sum("stop_s" in entry for entry in logs)
    if status == "stopped":
        try:
            nets = deck_probes((log.parent / "run.sp").read_text())
            probes = read_probes((log.parent / PROBE_FILE).read_text(), nets)
            result["blocks"] = [[block, net, swing] for swing, block, net in switching_blocks(probes, nets)]
        except (OSError, ValueError) as error:
            result["blocks_error"] = str(error)
    return result


def plan_attempts(runs, settings):
    """decks of every applicable setting, the first setting of each run ahead of any second"""
    plans = []
    for run_index, run in enumerate(runs):
        deck = Path(f"benches/{run.bench}.sp").read_text()
        chosen = [setting for setting in settings if applies(setting, deck)]
        for order, setting in enumerate(chosen):
            plans.append((order, run_index, run, setting, modified_deck(deck, setting)))
    return sorted(plans, key=lambda plan: plan[:2])


def run_all(runs, settings, jobs, every):
    rows = config_rows(CONFIG)
    commit = commit_name()
    (BUILD / "decks").mkdir(parents=True, exist_ok=True)

    plans = plan_attempts(runs, settings)
    attempts = []
    for _, _, run, setting, text in plans:
        path = BUILD / "decks" / f"{bench_name(run, setting)}.sp"
        path.write_text(text)
        attempts.append((run, setting, str(path)))
    config = BUILD / f"standin_{os.getpid()}.toml"
    config.write_text(config_text(attempts, rows))

    # a setting not yet started is left out once an earlier one of its run has completed
    completed = {}
    lock = Lock()

    def work(plan):
        order, _, run, setting, text = plan
        with lock:
            if not every and completed.get(run.name, order) < order:
                skipped = {"run": run.name, "setting": setting.name, "status": "skipped", "commit": commit,
                           "reason": "an earlier setting completed"}
                (BUILD / run.name).mkdir(parents=True, exist_ok=True)
                (BUILD / run.name / f"{setting.name}.json").write_text(json.dumps(skipped, indent=1))
                return skipped
        print(f"start {run.name} {setting.name}", flush=True)
        try:
            result = attempt(run, setting, config, text, rows, commit)
        except Exception as error:
            result = {"run": run.name, "setting": setting.name, "status": "failed", "commit": commit,
                      "reason": f"the attempt could not be summarised ({type(error).__name__}: {error})"}
            (BUILD / run.name / f"{setting.name}.json").write_text(json.dumps(result, indent=1))
        print(f"done {run.name} {setting.name}: {result['status']} {result['reason']}", flush=True)
        if result["status"] == "completed":
            with lock:
                completed[run.name] = min(order, completed.get(run.name, order))
        return result

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(work, plans))


def rejudge(runs, settings):
    """summaries again from the files of earlier attempts, without running anything"""
    rows = config_rows(CONFIG)
    for run in runs:
        deck = Path(f"benches/{run.bench}.sp").read_text()
        for setting in settings:
            path = BUILD / run.name / f"{setting.name}.json"
            out = attempt_folder(run, setting)
            if not path.exists() or not out.exists():
                continue
            earlier = json.loads(path.read_text())
            output = (BUILD / run.name / f"{setting.name}.out").read_text()
            result = summarise(run, setting, modified_deck(deck, setting), rows, out, output)
            result.update({key: earlier[key] for key in ("commit", "command", "wall_s", "exit") if key in earlier})
            commit, _, rest = earlier.get("commit", "").partition(" ")
            if commit:
                result["commit"] = design_commit(commit) + (f" {rest}" if rest else "")
            if "wall_s" not in result:
                # from the first file that signoff wrote to the saved printout
                began = min(item.stat().st_mtime for item in out.rglob("*") if item.is_file())
                ended = (BUILD / run.name / f"{setting.name}.out").stat().st_mtime
                result["wall_s"] = round(ended - began, 1)
            path.write_text(json.dumps(result, indent=1))


# page

def number(value):
    return f"{value:.4g}"


def attempt_cells(setting, result):
    status = result["status"]
    if status == "completed":
        text = "completed"
    elif status == "skipped":
        text = "not run, an earlier setting completed"
    else:
        text = f"{status}, {result['reason']}"
    if result.get("blocks"):
        block, net, swing = result["blocks"][0]
        text += f", {block} switching ({net} moved {swing:.2f} V in the last {SWITCH_WINDOW * 1e9:g} ns)"
    elif status == "stopped":
        text += ", no probed net moving"
    rows = "; ".join(f"{name} {number(entry['value'])}, {entry['status']}" for name, entry in result.get("rows", {}).items())
    cpu = f"{result['analysis_s']:.0f} s" if result.get("analysis_s") is not None else ""
    if result.get("analysis_all_s") is not None:
        cpu += f" ({result['analysis_all_s']:.0f} s for every sample)"
    wall = f"{result['wall_s']:.0f} s" if result.get("wall_s") is not None else ""
    return [setting.about, result.get("commit", ""), text, rows or "none", cpu, wall]


def run_section(run, rows):
    deck = Path(f"benches/{run.bench}.sp").read_text()
    sample = f", mismatch sample {run.sample}" if run.sample is not None else ""
    title = f"{run.bench} at {run.corner}{sample}"
    lines = [title, "-" * len(title), ""]
    _, tmax = deck_times(deck)
    text = f"In CI the deck runs with a {tmax * 1e9:g} ns maximum step and stops at {run.where}."
    if run.sample is not None:
        text += (f" Samples 1 to {run.sample} are run again, because a sample's seed is its number."
                 f" The row value is that of sample {run.sample}, its status and the printed ranges"
                 f" cover the {run.sample} samples, and the CPU is that of sample {run.sample}.")
    lines.append(text)

    results = []
    for setting in SETTINGS:
        path = BUILD / run.name / f"{setting.name}.json"
        if path.exists():
            results.append((setting, json.loads(path.read_text())))
    if not results:
        lines += ["No stand-in has been run.", ""]
        return lines
    first = next((pair for pair in results if pair[0].default and pair[1]["status"] == "completed"), None)
    if first:
        lines.append(f"The stand-in figures are those of {first[0].about}, on commit {first[1]['commit']}.")
    else:
        lines.append("No setting that was tried has completed, so the run has no stand-in figure.")
    lines.append("")

    table = [["Setting", "Commit", "Result", "Rows (signoff)", "CPU", "Wall"]]
    table += [attempt_cells(setting, result) for setting, result in results]
    lines += rst_table(table) + [""]

    if first and first[1].get("printed"):
        printed = ", ".join(f"{name} {value}" for name, value in first[1]["printed"].items())
        lines += [f"Printed by signoff for {first[0].about}: {printed}.", ""]

    judged = bench_rows(run, rows)
    if judged:
        lines += ["Rows copied onto the stand-in bench, judged by signoff as stretch rows:", ""]
        for row in judged:
            bound = " and ".join(text for text in (
                f"at least {row['min']:g}" if "min" in row else "",
                f"at most {row['max']:g}" if "max" in row else "") if text)
            lines.append(f"* {row['name']}, {bound} {row.get('unit', '')}".rstrip())
        lines.append("")
    return lines


def rst_table(table):
    widths = [max(len(row[column]) for row in table) for column in range(len(table[0]))]
    rule = " ".join("=" * width for width in widths)
    body = [" ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in table]
    return [rule, body[0], rule] + body[1:] + [rule]


def write_page(runs):
    rows = config_rows(CONFIG)
    lines = [".. generated by scripts/standin.py (make standin), do not edit", "",
             "Stand-in runs", "=============", "",
             "Some macro runs stop in ngspice with a time step too small, a defect of the simulator's "
             "OSDI retry with the kit's PSP103 (design notes, cause of the time step collapse), and their "
             "rows stay pending with a tool reason. Each such run is repeated here outside CI with a "
             "smaller maximum step, a tighter reltol or first-order integration, never looser than "
             "ngspice's defaults. The copy runs through signoff sim with the locked rows of its bench "
             "copied onto it as stretch rows, so the row values and statuses below are signoff's own. "
             "As in CI, the column pairs are simulated from their extracted layout and the other blocks "
             "from their schematics. The first setting in each table that completes gives the stand-in "
             "figure, and every attempt is listed.", "",
             "A completed setting is evidence for that run on that commit only, because a stop depends on "
             "the step sequence and any change to the design moves it. CPU is ngspice's analysis time of "
             "a single-threaded run, and wall is the time of the whole signoff sim call, extraction "
             "included. The block named at a stop is the one whose saved nets moved most in the last "
             f"{SWITCH_WINDOW * 1e9:g} ns before it, because ngspice names only the first node of its list.", ""]
    for run in runs:
        lines += run_section(run, rows)
    PAGE.write_text("\n".join(lines).rstrip() + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", nargs="*", help="runs by name (default every listed run)")
    parser.add_argument("--setting", nargs="*", help="settings by name (default all, in order)")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice runs at once, at most {JOBS}")
    parser.add_argument("--every", action="store_true", help="run every setting, also after one has completed")
    parser.add_argument("--rejudge", action="store_true", help="summarise earlier attempts again, run nothing")
    parser.add_argument("--page", action="store_true", help="only write the page from earlier results")
    args = parser.parse_args(argv)

    names = {run.name: run for run in RUNS}
    settings = {setting.name: setting for setting in SETTINGS}
    for name in args.run or []:
        if name not in names:
            parser.error(f"unknown run {name}; listed: {', '.join(names)}")
    for name in args.setting or []:
        if name not in settings:
            parser.error(f"unknown setting {name}; listed: {', '.join(settings)}")
    runs = [names[name] for name in args.run] if args.run else RUNS
    chosen = [settings[name] for name in args.setting] if args.setting else default_settings()

    status = 0
    if args.rejudge:
        rejudge(runs, chosen)
    elif not args.page:
        results = run_all(runs, chosen, max(1, min(args.jobs, JOBS)), args.every)
        for run in runs:
            tried = [result for result in results if result["run"] == run.name and result["setting"] != "deck"]
            if tried and not any(result["status"] == "completed" for result in tried):
                print(f"no setting completed for {run.name}", file=sys.stderr)
                status = 1
    write_page(RUNS)
    return status


if __name__ == "__main__":
    sys.exit(main())
