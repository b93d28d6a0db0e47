import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import standin  # noqa: E402

CASES = ROOT / "tests/cases/standin"
BL_DIFF = standin.Run("bl_diff_fs_hot", "bl_diff", "fs_hot", where="52.4 ns")
STEP = next(setting for setting in standin.SETTINGS if setting.name == "tmax_0.1n")
BENCH = standin.bench_name(BL_DIFF, STEP)

DECK = """small deck
.include benches/harness.sp
.save v(vdd) v(q0)
.tran 20p 110.000n 0 0.2n
.control
run
meas tran ratio param='0.5'
print dv_mv
print margin_ratio
.endc
.end
"""


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def case(name):
    return (CASES / name).read_text()


def locked_rows():
    return standin.config_rows(standin.CONFIG)


# deck copies

def test_step_setting_replaces_the_maximum_step_only():
    deck = standin.modified_deck(DECK, STEP)
    assert ".tran 20p 110.000n 0 0.1n" in deck
    assert ".options" not in deck
    assert standin.deck_times(deck) == pytest.approx((110e-9, 0.1e-9))


def test_option_setting_keeps_the_step_and_adds_its_options():
    setting = standin.Setting("reltol_1e-4", options="reltol=1e-4")
    deck = standin.modified_deck(DECK, setting)
    assert ".options reltol=1e-4\n" in deck
    assert standin.deck_times(deck)[1] == pytest.approx(0.2e-9)


def test_probes_are_written_right_after_the_run():
    deck = standin.modified_deck(DECK, STEP)
    lines = deck.splitlines()
    after = lines[lines.index("run") + 1]
    assert after.startswith(f"wrdata {standin.PROBE_FILE} ")
    assert after.count("v(") == len(standin.probe_nets())


def test_the_decks_own_setting_changes_nothing_but_the_probes():
    deck = standin.modified_deck(DECK, standin.SETTINGS[0])
    assert standin.SETTINGS[0].name == "deck" and not standin.SETTINGS[0].default
    assert ".tran 20p 110.000n 0 0.2n" in deck and ".options" not in deck


def test_probes_are_read_back_from_the_deck_that_ran():
    deck = standin.modified_deck(DECK, STEP)
    assert standin.deck_probes(deck) == standin.probe_nets()
    older = deck.replace("v(xh.xdut.pchb) ", "v(xh.xdut.old) ")
    assert ("other", "xh.xdut.old") in standin.deck_probes(older)
    with pytest.raises(ValueError):
        standin.deck_probes(DECK)


def test_a_step_is_tried_only_below_the_decks_own():
    settings = {setting.name: setting for setting in standin.SETTINGS}
    assert not standin.applies(settings["tmax_0.5n"], DECK)
    assert not standin.applies(standin.Setting("same", tmax_ns=0.2), DECK)
    assert standin.applies(settings["tmax_0.1n"], DECK)
    assert standin.applies(settings["order_1"], DECK)


def test_the_end_time_is_not_an_expected_figure():
    deck = standin.modified_deck(DECK, STEP)
    assert standin.expected_figures(deck) == ["dv_mv", "margin_ratio"]


def test_a_deck_without_a_maximum_step_is_refused():
    with pytest.raises(ValueError):
        standin.modified_deck(DECK.replace(" 0 0.2n", ""), STEP)


# configuration written for signoff

def test_rows_are_copied_at_the_runs_corner_only():
    text = standin.config_text([(BL_DIFF, STEP, "build/standin/decks/x.sp")], locked_rows())
    spec = tomllib.loads(text)["spec"]
    names = {row["name"] for row in spec}
    assert names == {f"{BENCH}_margin_ratio_min", f"{BENCH}_margin_ratio_max"}
    assert all(row["corners"] == ["fs_hot"] and row["stretch"] for row in spec)
    assert all(row["figure"] == f"{BENCH}.margin_ratio" for row in spec)


def test_a_sampled_row_keeps_its_samples_up_to_the_stopped_one():
    run = standin.Run("mismatch", "bl_diff_mismatch", "ss_cold", sample=7)
    spec = tomllib.loads(standin.config_text([(run, STEP, "x.sp")], locked_rows()))["spec"]
    assert [row["samples"] for row in spec] == [7]
    assert spec[0]["min"] == 60


# ngspice logs

def test_a_stopped_log_gives_the_stop_and_its_node():
    parsed = standin.parse_log(case("bl_diff_stopped.log"))
    assert parsed["stop_s"] == pytest.approx(52.4287e-9)
    assert parsed["stop_node"] == "xh.xbclk.net1"
    assert parsed["analysis_s"] == pytest.approx(146.552)
    status, reason = standin.judge_run(parsed, ["dv_mv"], 110e-9, {"dv_mv": 215.5}, {}, [])
    assert status == "stopped"
    assert "52.43 ns" in reason


def test_a_completed_log_with_signoffs_rows_completes():
    parsed = standin.parse_log(case("bl_diff_completed.log"))
    assert parsed["end_s"] == pytest.approx(110e-9)
    printed = standin.printed_line(case("bl_diff_signoff.out"), BENCH, "fs_hot")
    verdicts = {"margin_ratio_min": {}, "margin_ratio_max": {}}
    expected = ["dv_mv", "margin_ratio"]
    assert standin.judge_run(parsed, expected, 110e-9, printed, verdicts, list(verdicts)) == ("completed", "")


def test_a_run_that_ended_early_without_a_stop_fails():
    parsed = standin.parse_log(case("bl_diff_completed.log").replace("1.1000000000e+02", "5.0e+01"))
    status, reason = standin.judge_run(parsed, [], 110e-9, {}, {}, [])
    assert status == "failed"
    assert "50 ns of 110 ns" in reason


def test_a_figure_that_signoff_did_not_print_fails():
    parsed = standin.parse_log(case("bl_diff_completed.log"))
    status, reason = standin.judge_run(parsed, ["dv_mv", "offset_mv"], 110e-9, {"dv_mv": 1.0}, {}, [])
    assert (status, reason) == ("failed", "signoff printed no offset_mv")


def test_a_row_that_signoff_did_not_judge_fails():
    parsed = standin.parse_log(case("bl_diff_completed.log"))
    status, reason = standin.judge_run(parsed, [], 110e-9, {}, {}, ["margin_ratio_min"])
    assert (status, reason) == ("failed", "signoff judged no margin_ratio_min")


def test_a_missing_log_or_an_error_fails():
    assert standin.judge_run(None, [], 1e-9, {}, {}, [])[0] == "failed"
    parsed = standin.parse_log(case("bl_diff_completed.log") + "\nError: measure dv failed\n")
    assert standin.judge_run(parsed, [], 110e-9, {}, {}, []) == ("failed", "Error: measure dv failed")


# signoff's files

def test_values_and_table_are_read():
    values = standin.read_values(case("bl_diff_values.csv"))
    assert [entry["row"] for entry in values] == [f"{BENCH}_margin_ratio_min", f"{BENCH}_margin_ratio_max"]
    assert values[0]["value"] == pytest.approx(0.7432388912)
    table = standin.read_table(case("bl_diff_table.md"))
    assert table["stand-in of margin_ratio_max"]["limit"] == "at most 0.75"
    assert table["stand-in of margin_ratio_max"]["status"].startswith("met")


def test_printed_figures_come_from_signoffs_line_for_the_run():
    printed = standin.printed_line(case("bl_diff_signoff.out"), BENCH, "fs_hot")
    assert printed["margin_ratio"] == "0.74324"
    assert standin.printed_line(case("bl_diff_signoff.out"), BENCH, "ss_cold") == {}


def test_a_stopped_run_prints_no_figures():
    bench = "standin_bl_diff_fs_hot_deck"
    assert standin.printed_line(case("bl_diff_stopped_signoff.out"), bench, "fs_hot") == {}


def test_a_mismatch_sample_is_read_from_its_own_row_value():
    values = standin.read_values(case("mismatch_values.csv"))
    seventh = [entry for entry in values if entry["where"] == "ss_cold sample 7"]
    assert len(values) == 7 and len(seventh) == 1
    assert seventh[0]["value"] == pytest.approx(170.2972)
    bench = "standin_bl_diff_mismatch_ss_cold_7_tmax_0p1n"
    printed = standin.printed_line(case("mismatch_signoff.out"), bench, "ss_cold mismatch")
    assert printed["dv_mv"] == "167.05..185.42(sigma 6.56)"


def test_a_table_without_its_columns_is_refused():
    with pytest.raises(ValueError):
        standin.read_table("| Row | Value |\n|---|---|\n| a | 1 |\n")
    with pytest.raises(ValueError):
        standin.read_values("row,value\na,1\n")


# probes before a stop

NETS = [("control", "xh.xdut.pchb"), ("control", "xh.xdut.wlen"), ("row decoder", "xh.xdut.wl3")]


def probe_text(samples):
    return "\n".join(" ".join(f"{moment:e} {value:e}" for value in values) for moment, values in samples) + "\n"


def test_the_block_that_moved_last_is_named_first():
    samples = [(0.0, [1.2, 0.0, 0.0]), (1.0e-9, [1.2, 0.0, 0.0]),
               (1.9e-9, [1.2, 0.1, 0.2]), (2.0e-9, [1.2, 0.3, 0.9])]
    rows = standin.read_probes(probe_text(samples), NETS)
    blocks = standin.switching_blocks(rows, NETS)
    assert [(block, net) for _, block, net in blocks] == [("row decoder", "xh.xdut.wl3"), ("control", "xh.xdut.wlen")]
    assert blocks[0][0] == pytest.approx(0.7)


def test_quiet_nets_name_no_block():
    samples = [(0.0, [1.2, 0.0, 0.0]), (2.0e-9, [1.21, 0.0, 0.01])]
    assert standin.switching_blocks(standin.read_probes(probe_text(samples), NETS), NETS) == []


def test_a_short_probe_row_is_refused():
    with pytest.raises(ValueError):
        standin.read_probes("0 1 0 2\n", NETS)
    with pytest.raises(ValueError):
        standin.read_probes("", NETS)


# order of attempts

def test_first_settings_of_every_run_go_ahead_of_second_ones():
    runs = [standin.RUNS[-1], BL_DIFF]
    plans = standin.plan_attempts(runs, standin.default_settings())
    order = [(run.name, setting.name) for _, _, run, setting, _ in plans]
    assert order[:3] == [("bl_diff_mismatch_ss_cold_7", "tmax_0.1n"), ("bl_diff_fs_hot", "tmax_0.1n"),
                         ("bl_diff_mismatch_ss_cold_7", "reltol_1e-4")]
    assert ("bl_diff_fs_hot", "tmax_0.5n") not in order
