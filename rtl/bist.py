#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"

BENCHES = {
    "bench": {
        "sources": [RTL / "igurin_bist.sv", RTL / "tb" / "igurin_sram32x8_model.sv",
                    RTL / "tb" / "igurin_bist_tb.sv"],
        "top": "igurin_bist_tb",
        "figure": "failures",
    },
    "reset": {
        "sources": [RTL / "igurin_bist.sv", RTL / "tb" / "igurin_bist_reset_tb.sv"],
        "top": "igurin_bist_reset_tb",
        "figure": "unknown_outputs",
    },
}

# a safety net only, the testbenches stop themselves by cycle count
TIMEOUT = 600


class BenchError(Exception):
    pass


def parse_figure(text, name):
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(f"{name} ")]
    if len(lines) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(lines)}")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not match:
        raise BenchError(f"unparsed figure line {lines[0]!r}")
    return int(match.group(1))


def run(kind, work):
    bench = BENCHES[kind]
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    compile_command = ["iverilog", "-g2012", "-s", bench["top"], "-o", "bench.vvp",
                       *map(str, bench["sources"])]
    steps = [("iverilog", compile_command), ("vvp", ["vvp", "-n", "bench.vvp"])]
    for tool, command in steps:
        try:
            result = subprocess.run(command, cwd=work, capture_output=True, text=True,
                                    timeout=TIMEOUT)
        except FileNotFoundError:
            raise BenchError(f"{tool} not found")
        except subprocess.TimeoutExpired:
            raise BenchError(f"{tool} did not finish in {TIMEOUT} s")
        (work / f"{tool}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            sys.stderr.write(result.stdout + result.stderr)
            raise BenchError(f"{tool} failed ({result.returncode})")

    value = parse_figure(result.stdout, bench["figure"])
    for line in result.stdout.splitlines():
        if not line.strip().startswith(bench["figure"] + " "):
            print(line)
    return value


def main():
    parser = argparse.ArgumentParser(description="simulate the self-test logic")
    parser.add_argument("kind", choices=sorted(BENCHES))
    args = parser.parse_args()

    base = Path(os.environ.get("BIST_SIM_WORK", ROOT / "build" / "bist" / "sim"))
    try:
        value = run(args.kind, base.resolve() / args.kind)
    except BenchError as error:
        print(f"bist {args.kind}: {error}", file=sys.stderr)
        return 1
    print(f"{BENCHES[args.kind]['figure']} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
