import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "array_parasitics.py"

PORTS = " ".join([f"BL{c}" for c in range(16)] + [f"BLB{c}" for c in range(16)] + [f"WL{r}" for r in range(16)])
PAIR_PORTS = "BL0L BLB0L BL1L BLB1L DINL SOL SOBL BL0R BLB0R BL1R BLB1R DINR SOR SOBR PCHB VDD VSS"


def run(tmp_path, caps, resistors=(), pair=None):
    path = tmp_path / "igurin_array.spice"
    lines = [f".subckt igurin_array {PORTS} VDD VSS"]
    lines += [f"C{i} {a} {b} {value}" for i, (a, b, value) in enumerate(caps)]
    lines += [f"R{i} {a} {b} {value}" for i, (a, b, value) in enumerate(resistors)]
    path.write_text("\n".join(lines + [".ends"]) + "\n")
    command = [sys.executable, str(SCRIPT), str(path)]
    if pair is not None:
        pair_path = tmp_path / "igurin_column_pair.spice"
        pair_lines = [f".subckt igurin_column_pair {PAIR_PORTS}"]
        pair_lines += [f"C{i} {a} {b} {value}" for i, (a, b, value) in enumerate(pair)]
        pair_path.write_text("\n".join(pair_lines + [".ends"]) + "\n")
        command += ["--pair", str(pair_path)]
    return subprocess.run(command, capture_output=True, text=True)


def row(output, column, header="column"):
    lines = output.splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(header))
    return next(line.split() for line in lines[start + 1:] if line.split()[:1] == [str(column)])


def test_neighbours_follow_the_pair_order(tmp_path):
    # slots 1 and 2 hold columns 1 and 3, the latter mirrored, so BLB1 faces BLB3
    result = run(tmp_path, [("BL0", "VSS", "10f"), ("BLB1", "BLB3", "0.4f"), ("BLB1", "BL2", "2f"), ("WL3", "VSS", "7f")])
    assert result.returncode == 0, result.stdout
    assert row(result.stdout, 0)[1] == "10.00"
    assert row(result.stdout, 1)[6] == "0.400"
    assert row(result.stdout, 3)[6] == "0.400"
    assert row(result.stdout, 3, "row")[1:] == ["7.00", "no", "resistance", "extracted"]


def test_pair_share_is_added_within_a_pair(tmp_path):
    # columns 1 and 3 are BL1L and BL1R in the pair; columns 2 and 4 meet across a pair edge
    result = run(tmp_path, [("BLB1", "BLB3", "0.4f"), ("BL2", "BL4", "0.1f")],
                 pair=[("BLB1L", "BLB1R", "0.3f"), ("BL0R", "BL0L", "5f")])
    assert row(result.stdout, 1)[6] == "0.700"
    assert row(result.stdout, 2)[4] == "0.100"


def test_wordline_resistance_to_the_far_terminal(tmp_path):
    # 10 and 20 ohm in series to one gate, 5 ohm to another, 20 fF: 30 ohm and 0.6 ps
    result = run(tmp_path, [("WL0__n1", "VSS", "20f")],
                 resistors=[("WL0", "WL0__n1", "10"), ("WL0__n1", "WL0__xt0", "20"), ("WL0", "WL0__xt1", "5")])
    assert row(result.stdout, 0, "row")[1:] == ["20.00", "30.0", "0.60"]


def test_coupling_over_the_limit(tmp_path):
    result = run(tmp_path, [("BL4", "BLB1", "1.2f"), ("BLB1", "BLB3", "1.1f")])
    assert result.returncode == 1
    assert "1.100 fF OVER" in result.stdout
