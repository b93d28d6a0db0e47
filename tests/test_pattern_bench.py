import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import command_bench  # noqa: E402
import pattern  # noqa: E402

DECK = "segment\n.tran 20p 1010.000n 0 0.1n\n.control\nrun\n.endc\n.end\n"

USAGE = """Total iterations = 41234
Accepted timepoints = 5120
Rejected timepoints = 310
Total analysis time (seconds) = {cpu}
Transient analysis time = {transient}
"""


def finished(errors=0, errors_margin=0, end_ns=1010.0, cpu=900.0, transient=850.0, start_wrong=0):
    stdout = f"end_ns = {end_ns:g}\nstart_wrong = {start_wrong}\nerrors = {errors}\nerrors_margin = {errors_margin}\n"
    return 0, stdout + USAGE.format(cpu=cpu, transient=transient)


STOPPED = (1, "doAnalyses: TRAN:  Timestep too small; time = 4.1234e-07, timestep = 1.25e-21: "
              "trouble with node \"xh.xbclk.net1\"\n")


class FakeNgspice:
    """Answers each run from a list of (exit code, output) by the maximum step in its deck."""

    def __init__(self, answers):
        self.answers = answers
        self.steps = []

    def __call__(self, name, deck_text, folder, cwd):
        tmax = re.search(r"^\.tran \S+ \S+ \S+ (\S+)$", deck_text, re.MULTILINE).group(1)
        self.steps.append(tmax)
        code, output = self.answers[len(self.steps) - 1]
        log = folder / f"{name}.log"
        log.write_text(output)
        return command_bench.Run(code, output, log, 42.0)


def test_a_finished_segment_runs_once(tmp_path):
    fake = FakeNgspice([finished(cpu=900.0, transient=850.0)])
    result = pattern.run_segment("segment_1", DECK, tmp_path, fake)
    assert fake.steps == ["0.1n"]
    assert result.tmax_ns == 0.1
    assert result.usage["analysis_s"] == pytest.approx(900.0)


def test_a_stopped_segment_is_run_again_at_a_smaller_step(tmp_path):
    fake = FakeNgspice([STOPPED, finished(errors=2, errors_margin=1)])
    result = pattern.run_segment("segment_1", DECK, tmp_path, fake)
    assert fake.steps == ["0.1n", "0.05n"]
    assert result.tmax_ns == 0.05
    assert result.figures == {"errors": 2, "errors_margin": 1, "start_wrong": 0}


def test_a_segment_that_stops_at_every_step_fails(tmp_path):
    fake = FakeNgspice([STOPPED, STOPPED])
    with pytest.raises(command_bench.RunError, match="every maximum step"):
        pattern.run_segment("segment_1", DECK, tmp_path, fake)
    assert fake.steps == ["0.1n", "0.05n"]


@pytest.mark.parametrize("answer", [
    (0, "errors = 0\n" + USAGE.format(cpu=1, transient=1)),
    (0, "end_ns = 1010\nerrors = 0\nerrors_margin = nan\n" + USAGE.format(cpu=1, transient=1)),
    (0, "end_ns = 1010\nerrors = 0.5\nerrors_margin = 0\n" + USAGE.format(cpu=1, transient=1)),
    (0, "end_ns = 1010\nerrors = 0\nerrors_margin = 0\n"),
    finished(end_ns=412.3),
    (0, finished()[1] + "Warning: upper limit 50450 should be 20622\n"),
    (0, "Error: no such vector q9\n" + finished()[1]),
    (0, STOPPED[1] + finished()[1]),
])
def test_a_missing_or_garbled_figure_is_no_result(tmp_path, answer):
    fake = FakeNgspice([answer] * 3)
    with pytest.raises(command_bench.RunError):
        pattern.run_segment("segment_1", DECK, tmp_path, fake)


def test_a_deck_with_another_step_is_refused(tmp_path):
    fake = FakeNgspice([finished()])
    with pytest.raises(command_bench.RunError):
        pattern.run_segment("segment_1", DECK.replace(" 0.1n\n", " 0.2n\n"), tmp_path, fake)
    assert fake.steps == []


def test_counts_are_summed_over_the_segments(tmp_path):
    answers = {"segment_1": [finished(errors=3, errors_margin=0, cpu=1000.0, transient=940.0, start_wrong=2)],
               "segment_2": [STOPPED, finished(errors=0, errors_margin=5)]}

    def fake(name, deck_text, folder, cwd):
        segment = name.rsplit("_tmax", 1)[0]
        code, output = answers[segment].pop(0)
        log = folder / f"{name}.log"
        log.write_text(output)
        return command_bench.Run(code, output, log, 42.0)

    results = pattern.run_segments({"segment_1": DECK, "segment_2": DECK}, tmp_path, fake)
    lines = pattern.summary(results)
    assert "errors = 3" in lines
    assert "errors_margin = 5" in lines
    assert "segment_1_start_wrong = 2" in lines
    assert "start_wrong = 2" in lines
    assert "segment_1_tmax_ns = 0.1" in lines
    assert "segment_2_tmax_ns = 0.05" in lines
    assert "segment_1_start_s = 60.0" in lines
    assert "segment_1_analysis_s = 1000.0" in lines
    assert "segment_1_cpu_s = 42.0" in lines


def test_one_failed_segment_fails_the_bench(tmp_path):
    answers = {"segment_1": [finished()], "segment_2": [STOPPED] * 3}

    def fake(name, deck_text, folder, cwd):
        code, output = answers[name.rsplit("_tmax", 1)[0]].pop(0)
        log = folder / f"{name}.log"
        log.write_text(output)
        return command_bench.Run(code, output, log, 42.0)

    with pytest.raises(command_bench.RunError, match="segment_2"):
        pattern.run_segments({"segment_1": DECK, "segment_2": DECK}, tmp_path, fake)


def test_segment_decks_get_the_corner_and_lose_the_drawn_blocks():
    texts = pattern.segment_texts("/run/header.spice", "/run/cells.spice")
    assert list(texts) == ["segment_1", "segment_2", "segment_3", "segment_4"]
    for text in texts.values():
        lines = text.splitlines()
        assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
        assert "igurin_column_pair.sp" not in text
        assert "igurin_array.sp" not in text
        assert f".include {ROOT}/circuit/igurin_sram32x8.sp" in lines
