import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "layout_rules.py"
TOP = "rules_top"

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
TOPMETAL2 = (134, 0)
METALS = {"Metal2": METAL2, "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}

# a tied N+ area and a lone Metal1 line, far from every test shape, so that each
# check has its layers
BASE = [
    (ACTIV, (-300, -300, -299, -299)),
    (PSD, (-300.5, -300.5, -298.5, -298.5)),
    (ACTIV, (-297, -300, -295, -298)),
    (METAL1, (-300, -280, -299.5, -278)),
]


def write_layout(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    for layer, (left, bottom, right, top_edge) in BASE + shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.DBox(left, bottom, right, top_edge))
    layout.write(str(path))
    return path


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


def figures(path):
    result = run(path, TOP)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = int(value)
    assert set(values) == {"lub_violations", "wide_metal_violations"}
    return values


def ptap(x, y):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.5, y - 0.5, x + 1.5, y + 1.5))]


def pair(layer, width, length, space, x=0.0, y=0.0):
    return [(layer, (x, y, x + width, y + length)),
            (layer, (x + width + space, y, x + 2 * width + space, y + length))]


# latch-up tie distance

@pytest.mark.parametrize("start, expected", [(10, 0), (25, 1)])
def test_nplus_from_only_tie(tmp_path, start, expected):
    shapes = ptap(0, 0) + [(ACTIV, (start, 0, start + 2, 2))]
    assert figures(write_layout(tmp_path / "lub.gds", shapes))["lub_violations"] == expected


def test_any_part_of_a_long_area(tmp_path):
    shapes = ptap(0, 0) + [(ACTIV, (5, 0, 25, 0.5))]
    assert figures(write_layout(tmp_path / "lub.gds", shapes))["lub_violations"] == 1


def test_area_past_reach_at_both_ends(tmp_path):
    shapes = ptap(0, 0) + [(ACTIV, (-25, 3, 26, 3.5))]
    assert figures(write_layout(tmp_path / "lub.gds", shapes))["lub_violations"] == 1


def test_each_far_area_counts_once(tmp_path):
    shapes = ptap(0, 0) + [(ACTIV, (30, 0, 32, 2)), (ACTIV, (0, 30, 2, 32)), (ACTIV, (5, 0, 7, 2))]
    assert figures(write_layout(tmp_path / "lub.gds", shapes))["lub_violations"] == 2


def test_nwell_active_needs_no_tie(tmp_path):
    shapes = ptap(0, 0) + [(ACTIV, (40, 0, 42, 2)), (NWELL, (39, -1, 43, 3))]
    assert figures(write_layout(tmp_path / "lub.gds", shapes))["lub_violations"] == 0


def test_p_plus_in_nwell_is_no_tie(tmp_path):
    shapes = ptap(40, 0) + [(NWELL, (39, -1, 42, 2)), (ACTIV, (45, 0, 47, 2))]
    assert figures(write_layout(tmp_path / "lub.gds", shapes))["lub_violations"] == 1


def test_diagonal_reach_is_round(tmp_path):
    # 21.2 um from the tie along the diagonal, and within 20 um along either axis
    shapes = ptap(0, 0) + [(ACTIV, (16, 16, 17, 17))]
    assert figures(write_layout(tmp_path / "lub.gds", shapes))["lub_violations"] == 1


# wide-line spacing

@pytest.mark.parametrize("space, expected", [(0.20, 1), (0.25, 0)])
def test_metal1_wide_pair(tmp_path, space, expected):
    shapes = pair(METAL1, 0.5, 2, space)
    assert figures(write_layout(tmp_path / "m1.gds", shapes))["wide_metal_violations"] == expected


def test_metal1_narrow_or_short_pairs(tmp_path):
    shapes = pair(METAL1, 0.3, 2, 0.20) + pair(METAL1, 0.5, 0.9, 0.20, x=10)
    assert figures(write_layout(tmp_path / "m1.gds", shapes))["wide_metal_violations"] == 0


def test_metal1_one_wide_line_between_narrow(tmp_path):
    shapes = [(METAL1, (0, 0, 0.2, 2)), (METAL1, (0.4, 0, 0.9, 2)), (METAL1, (1.1, 0, 1.3, 2))]
    assert figures(write_layout(tmp_path / "m1.gds", shapes))["wide_metal_violations"] == 2


@pytest.mark.parametrize("name", METALS)
def test_upper_metal_wide_pair(tmp_path, name):
    # 0.23 um passes on Metal1 and breaks the 0.24 um rule above it
    shapes = pair(METALS[name], 0.5, 2, 0.23) + pair(METAL1, 0.5, 2, 0.23, x=10)
    assert figures(write_layout(tmp_path / "mn.gds", shapes))["wide_metal_violations"] == 1


@pytest.mark.parametrize("space, expected", [(0.5, 1), (0.65, 0)])
def test_metal2_very_wide_pair(tmp_path, space, expected):
    shapes = pair(METAL2, 10.5, 12, space)
    assert figures(write_layout(tmp_path / "m2.gds", shapes))["wide_metal_violations"] == expected


def test_gap_under_both_rules_counts_once(tmp_path):
    shapes = pair(METAL2, 10.5, 12, 0.2)
    assert figures(write_layout(tmp_path / "m2.gds", shapes))["wide_metal_violations"] == 1


def test_metal2_very_wide_short_run(tmp_path):
    shapes = pair(METAL2, 10.5, 9, 0.5)
    assert figures(write_layout(tmp_path / "m2.gds", shapes))["wide_metal_violations"] == 0


@pytest.mark.parametrize("space, length, expected", [(4, 60, 1), (5.5, 60, 0), (4, 40, 0)])
def test_topmetal2_wide_pair(tmp_path, space, length, expected):
    shapes = pair(TOPMETAL2, 6, length, space)
    assert figures(write_layout(tmp_path / "tm2.gds", shapes))["wide_metal_violations"] == expected


# inputs that cannot be measured

def test_missing_file(tmp_path):
    result = run(tmp_path / "absent.gds", TOP)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_missing_top_cell(tmp_path):
    result = run(write_layout(tmp_path / "cell.gds", []), "other_cell")
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_netlist_of_another_cell(tmp_path):
    layout = write_layout(tmp_path / "cell.gds", ptap(0, 0))
    netlist = tmp_path / "extracted.spice"
    netlist.write_text(".subckt other_cell A B\n.ends\n")
    result = run(layout, TOP, netlist)
    assert result.returncode != 0
    assert "=" not in result.stdout
    netlist.write_text(f".subckt {TOP} A B\n.ends\n")
    assert run(layout, TOP, netlist).returncode == 0


def test_unreadable_layout(tmp_path):
    path = tmp_path / "broken.gds"
    path.write_bytes(b"not a layout\n" * 20)
    result = run(path, TOP)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_layout_without_active(tmp_path):
    layout = db.Layout()
    layout.create_cell(TOP).shapes(layout.layer(*METAL1)).insert(db.Box(0, 0, 500, 2000))
    path = tmp_path / "metal_only.gds"
    layout.write(str(path))
    result = run(path, TOP)
    assert result.returncode != 0
    assert "=" not in result.stdout
