import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import gen_benches as gen  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CASE = ROOT / "tests/cases/pattern_inverted.sp"


CONFIG = tomllib.loads((ROOT / "signoff/igurin.toml").read_text())


def leaf_cells():
    """Schematic files of every listed cell, a drawn cell's whole hierarchy included."""
    own = {cell["name"]: cell["schematic"] for cell in CONFIG.get("cell", []) if "schematic" in cell}
    paths = []
    for cell in CONFIG["library"]["cells"]:
        files = own.get(cell, f"circuit/{cell}.sp")
        for name in [files] if isinstance(files, str) else files:
            if ROOT / name not in paths:
                paths.append(ROOT / name)
    return paths


def typical_deck(case_text):
    """The case deck at tt, 1.2 V, 25 C, with the kit models and the leaf cells."""
    title, *body = case_text.splitlines()
    models = KIT / "libs.tech/ngspice/models"
    header = [title, f".lib {models}/cornerMOSlv.lib mos_tt", f".lib {models}/cornerMOShv.lib mos_tt",
              f".lib {models}/cornerCAP.lib cap_typ",
              f".lib {models}/cornerRES.lib res_typ", ".temp 25", ".param vdd=1.2",
              ".param vretain=0.8", f".option {CONFIG['spice']['options']}"]
    header += [f".include {path}" for path in leaf_cells()]
    stdcell_line = ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    body = [f".include {STDCELLS}" if line == stdcell_line else line for line in body]
    body = [line.replace(".include circuit/", f".include {ROOT}/circuit/")
                .replace(".include benches/", f".include {ROOT}/benches/") for line in body]
    # the deck names the extracted array's flat nodes, and the schematic array keeps its cells as instances
    body = [re.sub(r"(xrow\d+_col\d+)_(qb?)\b", r"\1.\2", line) for line in body]
    return "\n".join(header + body) + "\n"


def run_ngspice(deck_text, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / "case.sp").write_text(deck_text)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent))
    result = subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=1800)
    return result.returncode, result.stdout + result.stderr


def figure(log, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
    if match is None:
        raise AssertionError(f"{name} not printed")
    return float(match.group(1))


def test_case_deck_is_the_generated_one():
    assert CASE.read_text() == gen.inverted_case_deck()


def test_inverted_expectations_count_every_read_bit(tmp_path):
    code, log = run_ngspice(typical_deck(CASE.read_text()), tmp_path)
    assert code == 0, log[-2000:]
    normal_reads = sum(1 for c in gen.inverted_case_cycles() if c.op == "read" and not c.margin)
    margin_reads = sum(1 for c in gen.inverted_case_cycles() if c.op == "read" and c.margin)
    assert figure(log, "errors") == gen.BITS * normal_reads
    assert figure(log, "errors_margin") == gen.BITS * margin_reads


def test_missing_output_node_fails(tmp_path):
    garbled = CASE.read_text().replace("v(q3)[", "v(q9)[")
    code, log = run_ngspice(typical_deck(garbled), tmp_path)
    assert code != 0 or re.search(r"error", log, re.IGNORECASE), log[-2000:]
