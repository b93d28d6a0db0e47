import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import command_bench  # noqa: E402
import stepped  # noqa: E402

WAKE_DECKS = ["wake_0v_clk_high", "wake_0v_clk_low", "wake_0v5_clk_high", "wake_0v5_clk_low"]
WAKE_FIGURES = ["start_wrong", "bits_wrong", "read_bits_wrong", "cells_wrong", "wl_max_v", "t_wake_ns",
                "vddp_release_v", "bl_release_v", "early_cycles", "idd_peak_ma"]
DECK = "wake\n.tran 20p 61.000n 0 0.1n\n.control\nrun\nprint start_wrong\nprint end_ns\nprint t_wake_ns\n.endc\n"
USAGE = """Total iterations = 9000
Accepted timepoints = 2100
Rejected timepoints = 40
Total analysis time (seconds) = 70.5
Transient analysis time = 66.0
"""
STOPPED = (1, "doAnalyses: TRAN:  Timestep too small; time = 7.16463e-09, timestep = 1.25e-22: "
              "trouble with node \"xh.xbclk.net1\"\n")


def fake_ngspice(answers, steps):
    def run(name, deck_text, folder, cwd):
        steps.append(command_bench.TRAN.search(deck_text).group(4))
        code, output = answers[len(steps) - 1]
        log = folder / f"{name}.log"
        log.write_text(output)
        return command_bench.Run(code, output, log, 71.0)
    return run


@pytest.mark.parametrize("name", WAKE_DECKS)
def test_the_wake_decks_print_their_figures_and_their_end(name):
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    assert stepped.printed_names(text) == WAKE_FIGURES
    assert command_bench.tran_times(text)[1] == command_bench.TMAX_NS[0]


@pytest.mark.parametrize("text", [
    DECK.replace("print end_ns\n", ""),
    DECK.replace("print start_wrong\nprint end_ns\nprint t_wake_ns\n", "print end_ns\n"),
    DECK + "print t_wake_ns\n",
])
def test_a_deck_without_its_end_or_figures_is_refused(text):
    with pytest.raises(command_bench.RunError):
        stepped.printed_names(text)


def test_a_stopped_wake_deck_gives_its_figures_at_the_smaller_step(tmp_path):
    steps = []
    answer = (0, "start_wrong = 0\nend_ns = 61\nt_wake_ns = 7.6084\n" + USAGE)
    result = command_bench.run_stepped("wake", DECK, tmp_path, stepped.printed_names(DECK),
                                       run=fake_ngspice([STOPPED, answer], steps))
    assert steps == ["0.1n", "0.05n"]
    assert result.figures == {"start_wrong": 0, "t_wake_ns": pytest.approx(7.6084)}
    assert "tmax_ns = 0.05" in command_bench.cost_lines(result)


def test_a_wake_deck_that_ends_early_is_no_result(tmp_path):
    answer = (0, "start_wrong = 0\nend_ns = 7.16\nt_wake_ns = 53.84\n" + USAGE)
    with pytest.raises(command_bench.RunError, match="every maximum step"):
        command_bench.run_stepped("wake", DECK, tmp_path, stepped.printed_names(DECK),
                                  run=fake_ngspice([answer, answer], []))


def test_the_deck_gets_the_corner_and_loses_the_drawn_blocks():
    text = stepped.deck_text(ROOT / "benches" / "wake_0v_clk_low.sp", "/run/header.spice", "/run/cells.spice")
    lines = text.splitlines()
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert "igurin_array.sp" not in text
    assert f".include {ROOT}/circuit/igurin_sram32x8.sp" in lines
