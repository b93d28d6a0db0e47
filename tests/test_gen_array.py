import importlib.util
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "gen_array.py"
COMMITTED = ROOT / "circuit" / "igurin_array.sp"


def load_generator():
    spec = importlib.util.spec_from_file_location("gen_array", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def cell_lines(text):
    return [line.split() for line in text.splitlines() if line.split()[-1:] == ["igurin_bitcell"]]


def test_every_cell_once():
    cells = cell_lines(load_generator().netlist())
    assert len(cells) == 256
    seen = set()
    for fields in cells:
        assert len(fields) == 7
        name, bitline, complement, wordline, vdd, vss, _ = fields
        row, column = map(int, re.fullmatch(r"xrow(\d+)_col(\d+)", name).groups())
        assert (bitline, complement, wordline) == (f"BL{column}", f"BLB{column}", f"WL{row}")
        assert (vdd, vss) == ("VDD", "VSS")
        seen.add((row, column))
    assert seen == {(row, column) for row in range(16) for column in range(16)}


def test_no_wire_loads():
    # the extracted array carries the wire capacitance now
    lines = load_generator().netlist().splitlines()
    assert not [line for line in lines if line[:1].lower() == "c"]
    assert lines[-1] == ".ends"


def test_port_order():
    text = load_generator().netlist()
    header = re.search(r"^\.subckt .*?(?=^[^+])", text, re.M | re.S).group(0)
    words = header.replace("+", " ").split()
    expected = (
        [f"BL{c}" for c in range(15, -1, -1)]
        + [f"BLB{c}" for c in range(15, -1, -1)]
        + [f"WL{r}" for r in range(15, -1, -1)]
        + ["VDD", "VSS"]
    )
    assert words == [".subckt", "igurin_array"] + expected


def test_committed_netlist_is_fresh(tmp_path):
    output = tmp_path / "igurin_array.sp"
    subprocess.run([sys.executable, str(SCRIPT), str(output)], check=True, cwd=ROOT)
    assert output.read_text() == COMMITTED.read_text()
