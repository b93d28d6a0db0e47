import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "pair_parasitics.py"
CASE = ROOT / "tests" / "cases" / "pair_extracted.sp"
sys.path.insert(0, str(ROOT / "scripts"))

import pair_parasitics  # noqa: E402


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def line_of(output, text):
    found = [line for line in output.splitlines() if text in line]
    assert len(found) == 1, f"{text!r} in {found}"
    return found[0].split()


def test_units_and_continuation_lines():
    caps = pair_parasitics.read_netlist(CASE)
    assert caps[("bl0l", "xleft_dl")] == pytest.approx(0.4e-15)
    assert caps[("blb1l", "xleft_dl")] == pytest.approx(1.5e-15)
    assert caps[("blb1r", "vss")] == pytest.approx(10e-15)


def test_known_figures():
    result = run(CASE)
    assert result.returncode == 1
    assert line_of(result.stdout, "xleft_dl - bl0l")[3:5] == ["0.400", "fF"]
    assert line_of(result.stdout, "xleft_dl - blb1l")[3:6] == ["1.500", "fF", "OVER"]
    assert line_of(result.stdout, "blb0l - bl1l")[3:6] == ["0.250", "fF", "ok"]

    # 10 and 11 fF are 9.5 % apart; DL has 20 fF to ground and 1.9 fF to the bitlines, against 22.1 fF
    assert line_of(result.stdout, "xleft_wd / xleft_wdb")[3:8] == ["10.000", "11.000", "9.5", "%", "OVER"]
    assert line_of(result.stdout, "xleft_dl / xleft_dlb")[3:8] == ["21.900", "22.100", "0.9", "%", "ok"]
    assert line_of(result.stdout, "bl1l / blb1l")[3:6] == ["10.250", "10.250", "0.0"]
    assert "xleft_dl - blb1l" in result.stderr and "xleft_wd/xleft_wdb" in result.stderr


def test_absent_coupling_is_none_not_zero():
    result = run(CASE)
    assert line_of(result.stdout, "xright_dl - bl1r")[3] == "none"
    assert " 0.000 " not in result.stdout


def test_all_met_passes(tmp_path):
    text = CASE.read_text()
    for old, new in (("BLB1L 1.5e-15", "BLB1L 0.9e-15"), ("BLB1L VSS 8.75f", "BLB1L VSS 9.35f"),
                     ("xleft_dl VSS 20f", "xleft_dl VSS 20.6f"), ("xleft_wdb VDD 11f", "xleft_wdb VDD 10.2f")):
        text = text.replace(old, new)
    path = tmp_path / "met.sp"
    path.write_text(text)
    result = run(path)
    assert result.returncode == 0, result.stderr
    assert "OVER" not in result.stdout


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.spice")
    assert result.returncode == 2
    assert "cannot read the extracted netlist" in result.stderr
    assert result.stdout == ""


def test_missing_net_fails(tmp_path):
    path = tmp_path / "no_sob.sp"
    path.write_text(CASE.read_text().replace("Cw32 SOBR VDD 9f\n", ""))
    result = run(path)
    assert result.returncode == 2
    assert "net sobr has no extracted capacitance" in result.stderr


def test_other_cell_fails(tmp_path):
    path = tmp_path / "other.sp"
    path.write_text(CASE.read_text().replace(".subckt igurin_column_pair", ".subckt igurin_column_slice"))
    result = run(path)
    assert result.returncode == 2
    assert "no subcircuit igurin_column_pair" in result.stderr
