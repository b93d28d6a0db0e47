import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import gen_benches as gen  # noqa: E402
import record_start as rec  # noqa: E402

LOG = """
Using KLU as Direct Linear Solver

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        1.2
clk_in                                       0
xh.clk                             2.52545e-07
xh.xdut.xlq0.qb                           1.19
xh.xdut.xpair0.xleft_xsa_ta               0.96
xh.xdut.xctl.act                         -0.01
vclk#branch                        4.06991e-12
vdd#branch                           -0.000123

 Reference value :  0.00000e+00
"""


def test_operating_point_reads_every_node_and_no_branch():
    nodes = rec.operating_point(LOG)
    assert nodes["xh.xdut.xpair0.xleft_xsa_ta"] == pytest.approx(0.96)
    assert nodes["vdd"] == 1.2
    assert not any(name.endswith("#branch") for name in nodes)
    assert len(nodes) == 6


def test_fractions_snap_rails_and_leave_sources_out():
    start = rec.fractions(rec.operating_point(LOG))
    assert start["xh.xdut.xpair0.xleft_xsa_ta"] == pytest.approx(0.8)
    assert start["xh.xdut.xlq0.qb"] == 1.0
    assert start["xh.clk"] == 0.0
    assert start["xh.xdut.xctl.act"] == 0.0
    assert "vdd" not in start and "clk_in" not in start


def test_fractions_follow_the_supply():
    low = rec.fractions({"vdd": 1.0, "n": 0.5})
    high = rec.fractions({"vdd": 2.0, "n": 0.5})
    assert low["n"] == pytest.approx(0.5) and high["n"] == pytest.approx(0.25)


def test_missing_solution_fails():
    with pytest.raises(rec.StartError):
        rec.operating_point("Doing analysis at TEMP = 25\nTotal iterations = 3\n")


def test_garbled_line_fails():
    with pytest.raises(rec.StartError):
        rec.operating_point(LOG.replace("1.19", "1.19 V extra"))


def test_missing_supply_fails():
    with pytest.raises(rec.StartError):
        rec.fractions({"n": 0.5})


def test_start_file_round_trip():
    start = {"a": 0.25, "b": 1.0}
    assert rec.read_start(rec.start_text(start, "a test")) == start


def test_garbled_start_file_fails():
    with pytest.raises(rec.StartError):
        rec.read_start("a 0.5\nb\n")


def test_operating_point_deck_keeps_the_circuit_and_drops_the_measurements():
    deck = "title\nr1 a 0 1k\n.tran 20p 190.000n 0 0.2n\n.control\nrun\nmeas tran x find v(a) at=1n\n.endc\n.end\n"
    cut = rec.operating_point_deck(deck)
    assert ".tran 20p 0.1n 0 0.2n" in cut and "r1 a 0 1k" in cut and "meas" not in cut


def test_operating_point_deck_needs_one_analysis():
    with pytest.raises(rec.StartError):
        rec.operating_point_deck("title\nr1 a 0 1k\n.end\n")


def test_nodesets_go_ahead_of_the_save_line(tmp_path):
    (tmp_path / "benches/start").mkdir(parents=True)
    (tmp_path / "benches/start/case.txt").write_text(rec.start_text({"n1": 0.5, "n2": 1.0}, "a test"))
    text = gen.with_start("case", "title\nr1 a 0 1k\n.save v(a)\n.end\n", tmp_path)
    lines = text.splitlines()
    nodeset = next(i for i, line in enumerate(lines) if line.startswith(".nodeset"))
    assert lines[nodeset] == ".nodeset v(n1)={0.5*vdd} v(n2)={1*vdd}"
    assert nodeset < lines.index(".save v(a)")


def test_a_deck_without_a_start_file_is_unchanged(tmp_path):
    text = "title\n.save v(a)\n.end\n"
    assert gen.with_start("none", text, tmp_path) == text


def test_start_check_counts_both_directions():
    lines, nodes = gen.start_check(gen.checkerboard, 0x01)
    assert "let start_wrong = start_wrong + (v(q0)[0] lt start_high)" in lines
    assert "let start_wrong = start_wrong + (v(q1)[0] gt start_low)" in lines
    assert "let start_wrong = start_wrong + (v(xh.xdut.xctl.act)[0] gt start_low)" in lines
    assert "v(xh.xdut.xlq0.qi)" in nodes and lines[-1] == "print start_wrong"
