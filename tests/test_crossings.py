import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import crossings  # noqa: E402

LOG = """Doing analysis at TEMP = 105.000000 and TNOM = 27.000000
act_ns = 2.2320000000e+00
margin_ratio = 7.0875797066e-01
errors = 0.000000e+00
Total analysis time (seconds) = 4.90258
"""


def ratio_row(low=None, high=None):
    return crossings.Row("margin", "control", "margin_ratio", low, high)


def run_of(text, stop=""):
    return crossings.Run("block", "control", "ff_hot_low", crossings.printed_values(text), stop or crossings.stop_reason(text))


def test_printed_values_read_every_figure():
    values = crossings.printed_values(LOG)
    assert values["margin_ratio"] == [pytest.approx(0.708758)]
    assert values["errors"] == [0.0]
    assert "Doing" not in values


def test_limits_come_from_the_configuration_and_its_locked_include():
    rows = {row.name: row for row in crossings.rows(crossings.read_config(crossings.LIMITS, ROOT))}
    assert rows["control_margin_ratio_max"].high == 0.75
    assert rows["control_margin_ratio_max"].bench == "control"
    assert rows["bitline_differential"].low == 60
    assert rows["access_time"].quantity == "access_ns"


def test_crossing_corners_are_the_configuration_own():
    corners = crossings.own_corners(crossings.CONFIG, ROOT)
    assert "ff_hot_low" in corners
    assert "tt" not in corners


def test_a_ratio_is_judged_against_both_bars():
    run = run_of(LOG)
    assert crossings.judge(ratio_row(high=0.75), run).status == "met"
    assert crossings.judge(ratio_row(low=0.65), run).status == "met"
    doubled = run_of(LOG.replace("7.0875797066e-01", "1.4175159413e+00"))
    assert crossings.judge(ratio_row(high=0.75), doubled).status == "missed"
    halved = run_of(LOG.replace("7.0875797066e-01", "3.5437898533e-01"))
    assert crossings.judge(ratio_row(low=0.65), halved).status == "missed"


@pytest.mark.parametrize("first, second", [(0.70, 0.80), (0.80, 0.70)])
def test_the_worst_of_repeated_figures_is_judged_in_both_orders(first, second):
    run = run_of(f"margin_ratio = {first}\nmargin_ratio = {second}\n")
    verdict = crossings.judge(ratio_row(high=0.75), run)
    assert (verdict.figure, verdict.status) == (0.80, "missed")
    verdict = crossings.judge(ratio_row(low=0.75), run)
    assert (verdict.figure, verdict.status) == (0.70, "missed")
    verdict = crossings.judge(ratio_row(low=0.65, high=0.75), run)
    assert verdict.status == "missed"


def test_a_missing_or_garbled_figure_is_stopped():
    assert crossings.judge(ratio_row(high=0.75), run_of("act_ns = 2.2\n")).status == "stopped"
    assert crossings.judge(ratio_row(high=0.75), run_of("margin_ratio = nan\n")).status == "stopped"
    assert crossings.judge(ratio_row(high=0.75), run_of("margin_ratio = 0.7x\n")).status == "stopped"


def test_a_run_that_ngspice_stopped_is_stopped_with_its_figures():
    text = LOG + "doAnalyses: TRAN:  Timestep too small; time = 5.28e-08, timestep = 1e-21: trouble with node\n"
    verdict = crossings.judge(ratio_row(high=0.75), run_of(text))
    assert verdict.status == "stopped"
    assert "Timestep too small" in verdict.note
    assert crossings.stop_reason("errors = 0\nerror_pos = 1\n") == ""


def test_a_run_without_a_log_is_stopped(tmp_path):
    run = crossings.collect("block", "control", "ff_hot_low", tmp_path)
    assert run.stop.startswith("no run log")
    assert crossings.judge(ratio_row(high=0.75), run).status == "stopped"
