"""Steps shared by the command benches: the corner's includes, ngspice runs and the figures they print."""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# the drawn blocks whose extracted netlists signoff brings
DRAWN_INCLUDES = [".include circuit/igurin_array.sp", ".include circuit/igurin_column_pair.sp"]

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

# A stop depends on the step sequence, so a stopped run is repeated with only the maximum step
# smaller, at ngspice's default tolerances. The first entry is the deck's own step.
TMAX_NS = (0.1, 0.05)

TRAN = re.compile(r"^\.tran\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)
FAULT = re.compile(r"^(?:error\b|.*timestep too small|warning: (?:upper|lower) limit)", re.IGNORECASE | re.MULTILINE)
USAGE = {
    "analysis_s": "Total analysis time (seconds)",
    "transient_s": "Transient analysis time",
    "points": "Accepted timepoints",
    "rejected": "Rejected timepoints",
    "iterations": "Total iterations",
}


class RunError(RuntimeError):
    pass


@dataclass
class Run:
    code: int
    stdout: str
    log: Path
    cpu_s: float


@dataclass
class Result:
    tmax_ns: float
    figures: dict
    usage: dict
    cpu_s: float


def signoff_paths():
    """Header, netlist and working folder that signoff gives a command bench."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    if not (header and netlist and folder):
        raise RunError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    return header, netlist, Path(folder)


def parse_figures(text, names):
    """The named 'name = value' lines of an ngspice log; every name must be there once and be finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise RunError(f"{match.group(1)} printed twice")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError("missing from the run: " + ", ".join(missing))
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        raise RunError("not finite: " + ", ".join(bad))
    return found


def with_includes(deck_text, header, netlist, params=None):
    """The deck with the corner's header and the cells after its title line."""
    title, _, body = deck_text.partition("\n")
    lines = [title, f".include {header}", f".include {netlist}"]
    for name, value in (params or {}).items():
        lines.append(f".param {name}={value:.6g}")
    return "\n".join(lines) + "\n" + body


def without_drawn(deck_text):
    """The deck without its own copies of the drawn array and pair, since the netlist brings the extracted ones."""
    lines = deck_text.splitlines()
    for include in DRAWN_INCLUDES:
        if sum(line.strip() == include for line in lines) != 1:
            raise RunError(f"the deck no longer has '{include}' where expected")
    kept = [line for line in lines if line.strip() not in DRAWN_INCLUDES]
    return "\n".join(kept) + "\n"


def rooted(deck_text):
    """The project's own includes made absolute, for a deck that runs outside the project's root."""
    return re.sub(r"^\.include (circuit|benches)/", rf".include {ROOT}/\1/", deck_text, flags=re.MULTILINE)


def simulate(name, deck_text, folder, cwd=ROOT):
    """One batch run of ngspice; its deck and log are kept in the folder."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    output = folder / f"{name}.stdout"
    deck.write_text(deck_text)

    # the child is reaped here for its own CPU time, since ngspice's analysis time is wall time
    with open(output, "w") as stdout, open(log, "w") as stderr:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=cwd, stdout=stdout, stderr=stderr)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = output.read_text()
    log.write_text(text + log.read_text())
    output.unlink()
    return Run(process.returncode, text, log, usage.ru_utime + usage.ru_stime)


def run_ngspice(name, deck_text, folder, names):
    run = simulate(name, deck_text, folder)
    if run.code != 0:
        raise RunError(f"ngspice stopped on {name} (exit {run.code}), see {run.log}")
    try:
        return parse_figures(run.stdout, names)
    except RunError as error:
        raise RunError(f"{name}: {error}, see {run.log}") from None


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


def read_run(run, stop_ns, names, check=None):
    """Figures and cost of one finished run, or RunError for a run that stopped or is garbled.

    The deck prints end_ns, the time of its last point, besides the named figures."""
    log = run.log.read_text()
    if run.code != 0:
        raise RunError(f"ngspice exited with {run.code}")
    fault = FAULT.search(log)
    if fault:
        raise RunError(fault.group(0).strip())
    figures = parse_figures(run.stdout, list(names) + ["end_ns"])
    if abs(figures.pop("end_ns") - stop_ns) > 1e-6 * stop_ns:
        raise RunError(f"the run ended before {stop_ns:g} ns")
    if check:
        check(figures)
    return figures, read_usage(log)


def run_stepped(name, deck_text, folder, names, check=None, run=simulate, tmax_settings=TMAX_NS):
    """The deck at each maximum step in turn, until one gives its figures."""
    stop_ns, own_tmax_ns = tran_times(deck_text)
    if abs(own_tmax_ns - TMAX_NS[0]) > 1e-9:
        raise RunError(f"{name} has a maximum step of {own_tmax_ns:g} ns, not {TMAX_NS[0]:g} ns")
    reasons = []
    for tmax_ns in tmax_settings:
        attempt = run(f"{name}_tmax_{tmax_ns:g}ns", with_tmax(deck_text, tmax_ns), folder, folder)
        try:
            figures, usage = read_run(attempt, stop_ns, names, check)
        except RunError as error:
            reasons.append(f"{tmax_ns:g} ns: {error}")
            print(f"{name} at a {tmax_ns:g} ns maximum step gave no figures ({error}), see {attempt.log}",
                  file=sys.stderr)
            continue
        return Result(tmax_ns, figures, usage, attempt.cpu_s)
    raise RunError(f"{name} stopped at every maximum step ({'; '.join(reasons)})")


def cost_lines(result, prefix=""):
    """The step that gave the figures and what the run cost, as figure lines."""
    usage = result.usage
    return [
        f"{prefix}tmax_ns = {result.tmax_ns:g}",
        f"{prefix}cpu_s = {result.cpu_s:.1f}",
        f"{prefix}analysis_s = {usage['analysis_s']:.1f}",
        f"{prefix}start_s = {usage['analysis_s'] - usage['transient_s']:.1f}",
        f"{prefix}points = {usage['points']:.0f}",
        f"{prefix}rejected = {usage['rejected']:.0f}",
        f"{prefix}iterations = {usage['iterations']:.0f}",
    ]


def run_main(main, bench):
    """Run a bench's main, with a failure reported on stderr and a non-zero exit."""
    try:
        main()
    except (RunError, ValueError, OSError) as error:
        print(f"{bench} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
