import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "array_parasitics.py"

PORTS = " ".join([f"BL{c}" for c in range(16)] + [f"BLB{c}" for c in range(16)] + [f"WL{r}" for r in range(16)])


def run(tmp_path, caps):
    path = tmp_path / "igurin_array.spice"
    lines = [f".subckt igurin_array {PORTS} VDD VSS"]
    lines += [f"C{i} {a} {b} {value}" for i, (a, b, value) in enumerate(caps)]
    path.write_text("\n".join(lines + [".ends"]) + "\n")
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def row(output, column):
    return next(line.split() for line in output.splitlines() if line.split()[:1] == [str(column)])


def test_neighbours_follow_the_pair_order(tmp_path):
    # slots 1 and 2 hold columns 1 and 3, the latter mirrored, so BLB1 faces BLB3
    result = run(tmp_path, [("BL0", "VSS", "10f"), ("BLB1", "BLB3", "0.4f"), ("BLB1", "BL2", "2f"), ("WL3", "VSS", "7f")])
    assert result.returncode == 0, result.stdout
    assert row(result.stdout, 0)[1] == "10.00"
    assert row(result.stdout, 1)[6] == "0.400"
    assert row(result.stdout, 3)[6] == "0.400"
    assert "wordline fF: 0.00 to 7.00" in result.stdout


def test_coupling_over_the_limit(tmp_path):
    result = run(tmp_path, [("BL4", "BLB1", "1.2f"), ("BLB1", "BLB3", "1.1f")])
    assert result.returncode == 1
    assert "1.100 fF OVER" in result.stdout
