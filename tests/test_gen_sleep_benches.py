import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import gen_benches as base  # noqa: E402
import gen_sleep_benches as gen  # noqa: E402


def level_at(points, time):
    """Level of a piecewise-linear 0/1 stimulus at time, taken after any edge that starts there."""
    level = points[0][1]
    for when, value in points:
        if when <= time:
            level = value
    return level


def rising_edges(points):
    return [t for (t, v), (_, w) in zip(points, points[1:]) if v == 0 and w == 1]


def falling_edges(points):
    return [t for (t, v), (_, w) in zip(points, points[1:]) if v == 1 and w == 0]


def address_at(events, time):
    return sum(level_at(events[f"a{i}"], time) << i for i in range(base.ADDRESS_BITS))


def data_at(events, time):
    return sum(level_at(events[f"d{i}"], time) << i for i in range(base.BITS))


def control(text):
    return text[text.index(".control"):text.index(".endc")].splitlines()


def test_committed_decks_match_the_generator():
    for name, text in gen.decks(ROOT).items():
        assert (ROOT / f"benches/{name}.sp").read_text() == text, name


def test_makefile_lists_every_deck_with_its_script():
    makefile = (ROOT / "Makefile").read_text()
    listed = re.search(r"^SLEEP_DECKS := ((?:.*\\\n)*.*)$", makefile, re.MULTILINE).group(1)
    assert sorted(listed.replace("\\\n", " ").split()) == sorted(f"benches/{name}.sp" for name in gen.decks())
    assert "$(SLEEP_DECKS) &: scripts/gen_sleep_benches.py scripts/gen_benches.py" in makefile
    assert "tests/cases/pattern_inverted.sp benches/sa_offset.sp benches/sa_known.sp $(SLEEP_DECKS)" in makefile


def test_decks_say_which_script_wrote_them_and_record_their_cost():
    for name, text in gen.decks().items():
        lines = text.splitlines()
        assert lines[1] == gen.GENERATED, name
        assert base.GENERATED not in text
        assert lines[-3] == "rusage all"
        tran = next(line for line in lines if line.startswith(".tran "))
        step = f"{gen.WAKE_TMAX * 1e9:g}n" if name.startswith("wake") else "0.2n"
        assert tran.split()[1] == "20p" and tran.split()[-1] == step, tran


def test_every_row_names_a_printed_figure_of_its_deck():
    config = tomllib.loads((ROOT / "signoff/igurin.toml").read_text())
    benches = {bench["name"]: bench for bench in config["bench"]}
    decks = gen.decks()
    rows = [row for row in config["spec"] if row["figure"].split(".")[0] in decks]
    # three figures of the entry, four of each wake, and the start state of every deck
    assert len(rows) == 3 + 4 * len(gen.wake_names()) + len(decks)
    for row in rows:
        bench, figure = row["figure"].split(".")
        # the wake decks run through the stepped bench, which repeats a stopped run at a smaller step
        if bench.startswith("wake"):
            assert benches[bench]["command"] == f"python3 benches/stepped.py benches/{bench}.sp"
        else:
            assert benches[bench]["deck"] == f"benches/{bench}.sp"
        assert f"print {figure}" in control(decks[bench]), row["name"]
        assert "corners" not in row
    for name in decks:
        assert any(row["figure"] == f"{name}.start_wrong" for row in rows), name


def test_sleep_rises_while_idle_and_the_clock_then_runs_writes():
    events = gen.entry_stimulus()
    sleep = events["sleep"]
    assert rising_edges(sleep) == [gen.SLEEP_RISE] and not falling_edges(sleep)
    edges = rising_edges(events["clk"])
    before = [edge for edge in edges if edge < gen.SLEEP_RISE]
    after = [edge for edge in edges if edge > gen.SLEEP_RISE]
    assert before and len(after) >= 4
    # CE low at the last edge, and at least an access pulse plus the precharge time after it
    assert level_at(events["ce"], before[-1]) == 0
    assert gen.SLEEP_RISE - before[-1] >= base.SHORTEST_PERIOD
    for edge in after:
        assert level_at(events["ce"], edge) == 1
        assert level_at(events["we"], edge) == 1
        address = address_at(events, edge)
        assert data_at(events, edge) == base.inverse(gen.PATTERN(address))
    addresses = [address_at(events, edge) for edge in after]
    assert len(set(addresses)) == len(addresses)
    assert len({address >> 1 for address in addresses}) == len(addresses)
    assert {address & 1 for address in addresses} == {0, 1}


def test_sleep_entry_counts_from_sleep_rising_and_probes_every_cell():
    lines = control(gen.entry_deck())
    assert f"let asleep = time ge {gen.SLEEP_RISE:g}" in lines
    assert sum(1 for line in lines if line.startswith("let wl_max_v_") and "* asleep)" in line) == base.ROWS
    assert any(line.startswith("let cycles_started_inside = (cycles_started_time gt 1.6e-08)") for line in lines)
    probes = [line for line in lines if line.startswith("let cells_flipped = cells_flipped + (")]
    assert len(probes) == base.ROWS * base.COLUMNS
    assert "let cells_flipped = cells_flipped * (1 - unfinished) + (256) * unfinished" in lines
    assert "let cycles_started = cycles_started * (1 - unfinished) + (4) * unfinished" in lines
    assert "print start_wrong" in lines


@pytest.mark.parametrize("clock_high", [True, False])
def test_wake_stimulus_holds_the_clock_and_reads_the_far_words(clock_high):
    events = gen.wake_stimulus(clock_high)
    assert level_at(events["sleep"], 0) == 1
    assert falling_edges(events["sleep"]) == [gen.SLEEP_FALL] and not rising_edges(events["sleep"])
    for name in ("ce", "we", "margin"):
        assert len(events[name]) == 1
    assert level_at(events["ce"], 0) == 1 and level_at(events["we"], 0) == 0
    clock = events["clk"]
    edges = rising_edges(clock)
    assert edges[0] - gen.SLEEP_FALL == pytest.approx(20e-9)
    assert len(edges) == len(gen.WAKE_READS)
    # held at one level from the start until the shortest low time before the first edge
    held = [t for t, _ in clock if 0 < t < edges[0] - gen.CLOCK_LOW_MIN]
    assert not held
    assert level_at(clock, edges[0] - gen.CLOCK_LOW_MIN - 1e-12) == (1 if clock_high else 0)
    assert [address_at(events, edge) for edge in edges] == [31, 29]
    assert data_at(events, 0) == base.inverse(gen.PATTERN(31))
    for name, points in events.items():
        if name in ("clk", "sleep"):
            continue
        for time, _ in points[1:]:
            assert min(abs(time - edge) for edge in edges) >= 1.9e-9, (name, time)


def test_wake_decks_hold_the_rail_at_its_level_during_the_operating_point_only():
    for name in gen.wake_names():
        text = gen.decks()[name]
        level = gen.VDDP_LEVELS[name.split("_")[1]]
        assert f".ic v({gen.VDDP})={level:g}\n" in text
        assert "uic" not in text.split(".tran")[1].splitlines()[0]
        assert f"abs(v({gen.VDDP})[0] - {level:g}) gt 0.05" in text
        conditions = "\n".join(line for line in text.splitlines() if line.startswith(".ic "))
        latches = f"v({gen.MACRO}.xlce.x)" in conditions
        assert latches == (level > 0 and name.endswith("clk_high")), name
        # the output latches are cleared while blocked, so the operating point sets them
        assert f"v({gen.MACRO}.xlq0." not in conditions, name
        assert conditions.count(".ic v(xh.xdut.xarray.") == base.ROWS * base.COLUMNS


def test_half_rail_latches_hold_a_write_of_the_inverse_to_the_far_word():
    nodes = gen.input_latches(gen.powered_up_inputs())
    assert nodes[f"{gen.MACRO}.ce_q"] == 1 and nodes[f"{gen.MACRO}.we_q"] == 1
    assert nodes[f"{gen.MACRO}.xlce.x"] == 0 and nodes[f"{gen.MACRO}.ceb"] == 0
    assert sum(nodes[f"{gen.MACRO}.a{i}_q"] << i for i in range(base.ADDRESS_BITS)) == base.FAR_WORD
    data = sum(nodes[f"{gen.MACRO}.din{i}"] << i for i in range(base.BITS))
    assert data == base.inverse(gen.PATTERN(base.FAR_WORD))
    assert gen.latch_conditions({"n1": 1, "n2": 0}, 0.5) == [".ic v(n1)={0.5} v(n2)={0}"]


def test_wake_reads_expect_the_stored_words_before_the_next_edge():
    lines = control(gen.wake_deck(0.5, True))
    for index, word in enumerate(gen.WAKE_READS, start=1):
        strobe = gen.FIRST_EDGE + index * base.PERIOD - base.STROBE_BEFORE_EDGE
        for bit in range(base.BITS):
            measure = f"meas tran q{bit}_read{index} find v(q{bit}) at={strobe * 1e9:.3f}n > /dev/null"
            assert measure in lines
            wrong = "lt" if (gen.PATTERN(word) >> bit) & 1 else "gt"
            assert f"let read_bits_wrong = read_bits_wrong + (q{bit}_read{index} {wrong} vhalf)" in lines
    assert "let bits_wrong = read_bits_wrong + cells_wrong" in lines
    assert "let read_bits_wrong = read_bits_wrong * (1 - unfinished) + (16) * unfinished" in lines


def test_wake_time_and_wordline_window_end_when_block_falls():
    lines = control(gen.wake_deck(0.0, False))
    preset = lines.index(f"let block_fall = {gen.WAKE_STOP:g}")
    measure = next(i for i, line in enumerate(lines) if line.startswith("meas tran block_fall when"))
    assert preset < measure
    assert "v(xh.xdut.block)=vhalf fall=1" in lines[measure]
    assert "let t_wake_ns = (block_fall - sleep_fall) * 1e9" in lines
    assert "let blocked = time lt block_fall" in lines
    assert sum(1 for line in lines if line.startswith("let wl_max_v_") and "* blocked)" in line) == base.ROWS
    assert any(line.startswith("meas tran idd_min min i(vdd) from=1.000n to=21.000n") for line in lines)


def test_guard_gives_the_failing_value_only_to_an_unfinished_run():
    line = gen.guarded("figure", 256)
    name, expression = line[len("let "):].split(" = ", 1)
    for unfinished, expected in ((0, 3), (1, 256)):
        assert eval(expression, {}, {"figure": 3, "unfinished": unfinished}) == expected


def test_probe_compares_every_cell_with_the_pattern():
    lines, save = gen.cell_probe("wrong")
    probes = lines[1:-1]
    assert len(probes) == base.ROWS * base.COLUMNS and len(save) == 2 * len(probes)
    for row in (0, 7, 15):
        for column in (0, 5, 15):
            true = base.cell_node(gen.MACRO + ".xarray", row, column, "q")
            wrong = "lt" if base.cell_value(gen.PATTERN, row, column) else "gt"
            assert any(f"(v({true})[last] {wrong} " in line for line in probes)
