import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import gen_benches as gen  # noqa: E402


def run_memory(cycles, address_map=lambda address: address, start=None, memory=None):
    """Behavioural memory: returns the number of read bits that differ from the expectation."""
    memory = dict(start or {}) if memory is None else memory
    errors = 0
    for cycle in cycles:
        word = address_map(cycle.address)
        if cycle.op == "write":
            memory[word] = cycle.data
        elif cycle.op == "read" and cycle.expect is not None:
            errors += bin(memory.get(word, 0) ^ cycle.expect).count("1")
    return errors


def test_checkerboard_alternates_by_row_and_column():
    assert gen.checkerboard(0) == 0x55
    assert gen.checkerboard(1) == 0xAA
    assert gen.checkerboard(2) == 0xAA
    assert gen.checkerboard(3) == 0x55
    assert gen.inverse(0x55) == 0xAA


def test_cell_value_maps_bits_to_columns():
    def pattern(word):
        return 0x01 if word == 3 else 0x00
    # word 3 is row 1 with A0 = 1, so its bit 0 sits in column 1
    assert gen.cell_value(pattern, 1, 1) == 1
    assert gen.cell_value(pattern, 1, 0) == 0
    assert gen.cell_value(pattern, 0, 1) == 0
    assert sum(gen.cell_value(gen.checkerboard, row, column)
               for row in range(16) for column in range(16)) == 128


def start_state():
    return {word: gen.inverse(gen.checkerboard(word)) for word in range(gen.WORDS)}


def test_segments_read_both_patterns_in_both_modes():
    words = [word for segment in gen.segment_words() for word in segment]
    assert sorted(words) == list(range(gen.WORDS))
    reads = [c for c in gen.pattern_cycles() if c.op == "read"]
    for margin in (0, 1):
        for word in range(gen.WORDS):
            values = [c.expect for c in reads if c.address == word and c.margin == margin]
            assert sorted(values) == sorted([gen.checkerboard(word), gen.inverse(gen.checkerboard(word))])


def test_segments_pass_a_good_memory_from_their_start_state():
    for cycles in gen.pattern_segments():
        assert run_memory(cycles, start=start_state()) == 0


def test_each_segment_leaves_its_start_state():
    for cycles in gen.pattern_segments():
        memory = start_state()
        run_memory(cycles, memory=memory)
        assert memory == start_state()


def test_each_segment_starts_from_the_outputs_left_before_it():
    segments = gen.pattern_segments()
    outputs = gen.segment_outputs()
    assert outputs[0] == 0x00
    for before, output in zip(segments, outputs[1:]):
        assert [c for c in before if c.op == "read"][-1].expect == output
    assert outputs[1] != outputs[3]


@pytest.mark.parametrize("upper, lower", [(4, 3), (3, 4), (1, 0), (0, 1), (2, 1), (4, 0), (3, 2)])
def test_every_segment_catches_aliased_address_lines(upper, lower):
    def aliased(address):
        bit = (address >> lower) & 1
        return (address & ~(1 << upper)) | (bit << upper)
    for cycles in gen.pattern_segments():
        assert run_memory(cycles, aliased, start=start_state()) > 0


def test_segment_decks_start_from_their_outputs_and_record_their_cost():
    decks = gen.segment_decks()
    assert list(decks) == [f"benches/pattern_{number}.sp" for number in range(1, 5)]
    second = decks["benches/pattern_2.sp"]
    assert ".ic v(q0)={0*vdd} v(q1)={1*vdd}" in second
    assert ".tran 20p 1010.000n 0 0.1n" in second
    assert second.index("print end_ns") < second.index("linearize")
    assert second.rstrip().splitlines()[-3] == "rusage all"


def test_margin_changes_only_in_idle_cycles():
    cycles = gen.pattern_cycles()
    for before, after in zip(cycles, cycles[1:]):
        if after.margin != before.margin:
            assert after.op == "idle"


def test_inputs_change_away_from_the_rising_edge():
    cycles = gen.pattern_cycles()[:40] + [gen.idle(margin=1)] + gen.pattern_cycles()[65:70]
    events = gen.stimulus(cycles)
    rises = [gen.edge_time(k) for k in range(len(cycles))]
    for name, points in events.items():
        if name == "clk":
            continue
        for time, _ in points[1:]:
            nearest = min(abs(time - rise) for rise in rises)
            assert nearest >= 1.9e-9, (name, time)


def test_clock_edges_at_the_cycle_times():
    cycles = gen.access_cycles()
    clock = gen.stimulus(cycles)["clk"]
    rising = [t for (t, v), (_, w) in zip(clock, clock[1:]) if v == 0 and w == 1]
    assert rising == pytest.approx([gen.edge_time(k) for k in range(len(cycles))])


def test_access_reads_follow_opposite_writes_to_the_same_column():
    cycles = gen.access_cycles()
    for index, cycle in enumerate(cycles):
        if cycle.op == "read" and index > 1:
            before = cycles[index - 1]
            assert before.op == "write"
            assert before.address & 1 == cycle.address & 1
            assert before.data == gen.inverse(cycle.expect)


def test_strobe_lands_inside_the_read_cycle():
    for index in range(5):
        strobe = gen.strobe_index(index) * gen.TSTEP
        assert gen.edge_time(index) + 10e-9 < strobe < gen.edge_time(index + 1)


def test_error_count_inverts_every_expectation():
    cycles = [gen.write(0, 0x55), gen.read(0, 0x55)]
    plain = [line for line in gen.error_count(cycles) if line.startswith("let errors = errors")]
    inverted = [line for line in gen.error_count(cycles, invert=True) if line.startswith("let errors = errors")]
    assert len(plain) == len(inverted) == 8
    for straight, flipped in zip(plain, inverted):
        assert (" lt " in straight) == (" gt " in flipped)


def test_minimum_and_maximum_pick_in_both_orders():
    # evaluate the generated control arithmetic with Python numbers
    for order in ([0.2, 0.05, 0.3], [0.3, 0.05, 0.2], [0.05, 0.3, 0.2]):
        scope = {f"x{k}": value for k, value in enumerate(order)}
        for target, function, expected in (("low", gen.minimum, 0.05), ("high", gen.maximum, 0.3)):
            for line in function(target, list(scope)[:3]):
                name, expression = line[len("let "):].split(" = ", 1)
                scope[name] = eval(expression, {"abs": abs}, scope)
            assert scope[target] == pytest.approx(expected)


def test_bl_diff_is_signed_in_the_direction_of_the_data():
    deck = gen.bl_diff_deck()
    for cycle in gen.bl_diff_cycles():
        if cycle.op != "read":
            continue
        mode = "margin" if cycle.margin else "normal"
        for bit in range(gen.BITS):
            name = f"dv_{mode}_w{cycle.address}_b{bit}"
            measure = next(text for text in deck.splitlines() if text.startswith(f"meas tran {name}_raw "))
            assert f" find split{bit} when" in measure
            sign = "1" if (cycle.expect >> bit) & 1 else "-1"
            assert f"let {name} = {sign} * {name}_raw" in deck.splitlines()
    assert f"let split3 = v({gen.MACRO}.xpair1.xright_dl) - v({gen.MACRO}.xpair1.xright_dlb)" in deck.splitlines()
    assert f"let split4 = v({gen.MACRO}.xpair2.xleft_dl) - v({gen.MACRO}.xpair2.xleft_dlb)" in deck.splitlines()


def test_bl_diff_reads_both_values_in_both_columns_and_modes():
    reads = [c for c in gen.bl_diff_cycles() if c.op == "read"]
    seen = set()
    for cycle in reads:
        for bit in range(gen.BITS):
            seen.add(((cycle.expect >> bit) & 1, cycle.address & 1, cycle.margin))
    assert seen == {(value, column, margin) for value in (0, 1) for column in (0, 1) for margin in (0, 1)}
    for cycle in reads:
        assert gen.far_pattern(cycle.address) == cycle.expect


def test_short_cycle_runs_at_six_nanoseconds_with_half_cycle_setup():
    cycles = gen.short_cycle_cycles()
    events = gen.stimulus(cycles, gen.SHORTEST_PERIOD)
    clock = events["clk"]
    rising = [t for (t, v), (_, w) in zip(clock, clock[1:]) if v == 0 and w == 1]
    assert rising == pytest.approx([gen.edge_time(k, 6e-9) for k in range(len(cycles))])
    for name, points in events.items():
        if name == "clk":
            continue
        for time, _ in points[1:]:
            assert min(abs(time - rise) for rise in rising) >= 2.9e-9 - 1e-15, (name, time)
    assert run_memory(cycles) == 0
    assert all(c.op != "idle" for c in cycles)


def test_bl_diff_mismatch_reads_far_cells_both_values_and_columns():
    reads = gen.bl_diff_mismatch_cycles()
    assert all(c.op == "read" and not c.margin for c in reads)
    assert {c.address >> 1 for c in reads} == {gen.ROWS - 1}
    seen = {((c.expect >> bit) & 1, c.address & 1) for c in reads for bit in range(gen.BITS)}
    assert seen == {(value, column) for value in (0, 1) for column in (0, 1)}
    for cycle in reads:
        assert gen.far_pattern(cycle.address) == cycle.expect


def test_bl_diff_mismatch_takes_the_smallest_of_every_bit():
    lines = gen.bl_diff_mismatch_deck().splitlines()
    for cycle in gen.bl_diff_mismatch_cycles():
        word = f"dv_w{cycle.address}"
        names = {line.split(" = ")[0][len("let "):] for line in lines
                 if line.startswith(f"let dv_normal_w{cycle.address}_b") and "_raw" in line}
        assert len(names) == gen.BITS
        for name in names:
            assert any(line.startswith(f"let {word} = ") and name in line for line in lines)
        sign = "1" if (cycle.expect >> 3) & 1 else "-1"
        assert f"let dv_normal_w{cycle.address}_b3 = {sign} * dv_normal_w{cycle.address}_b3_raw" in lines
    assert "let dv = (dv + dv_w31 - abs(dv - dv_w31)) / 2" in lines
    assert "print dv_mv" in lines
    assert not any("margin" in line for line in lines if line.startswith(("let", "print")))
    assert "rusage all" in lines


def test_bl_diff_mismatch_ends_after_the_last_sense_enable():
    lines = gen.bl_diff_mismatch_deck().splitlines()
    cycles = gen.bl_diff_mismatch_cycles()
    stop = float(next(line for line in lines if line.startswith(".tran")).split()[2].rstrip("n")) * 1e-9
    last_edge = gen.edge_time(len(cycles) - 1)
    # SAE rises about 1.8 ns after the clock at ss_cold
    assert last_edge + 2.5e-9 < stop < gen.stop_time(cycles)
    starts = [float(line.split("from=")[1].split("n")[0]) * 1e-9 for line in lines if "from=" in line]
    assert max(starts) < last_edge
