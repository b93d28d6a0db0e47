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


class RunError(RuntimeError):
    pass


@dataclass
class Run:
    code: int
    stdout: str
    log: Path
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


def run_main(main, bench):
    """Run a bench's main, with a failure reported on stderr and a non-zero exit."""
    try:
        main()
    except (RunError, ValueError, OSError) as error:
        print(f"{bench} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
