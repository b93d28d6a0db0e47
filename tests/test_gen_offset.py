import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import gen_offset as gen  # noqa: E402


def control(text):
    return text[text.index(".control"):text.index(".endc")]


def bisection_lines(text, names):
    """The bisection of a deck with its own node and loop names replaced by placeholders."""
    block = control(text)
    block = block[block.index("set pass = 0"):block.index("\nend\n") + 5]
    block = "\n".join(line for line in block.splitlines() if not line.lstrip().startswith("*"))
    for name, placeholder in names.items():
        block = re.sub(rf"(?<![\w.]){re.escape(name)}(?![\w])", placeholder, block)
    return block


def test_committed_decks_match_the_generator():
    assert (ROOT / "benches/sa_offset.sp").read_text() == gen.offset_deck()
    assert (ROOT / "benches/sa_known.sp").read_text() == gen.known_deck()


def test_both_decks_share_one_bisection():
    offset = bisection_lines(gen.offset_deck(), {
        "level": "LOOP", "vlevel": "SOURCE", "xpair.xleft_dl": "DL", "xpair.xleft_dlb": "DLB",
        "sol": "SO", "sobl": "SOB"})
    known = bisection_lines(gen.known_deck(), {
        "plant": "LOOP", "vplant": "SOURCE", "bl0": "DL", "blb0": "DLB", "so": "SO", "sob": "SOB"})
    offset = offset.replace("foreach LOOP 0 0.25", "foreach LOOP VALUES")
    known = known.replace("foreach LOOP 0 0.015 -0.015", "foreach LOOP VALUES")
    assert offset == known
    assert f"while $step < {gen.STEPS}" in offset


def test_decks_say_they_are_generated_and_print_their_figures():
    for text, figures in ((gen.offset_deck(), ["offset_mv", "offset_low_mv", "unresolved"]),
                          (gen.known_deck(), ["known_error_pos_mv", "known_error_neg_mv"])):
        assert text.splitlines()[1] == gen.GENERATED
        for name in figures:
            assert f'echo "{name} = ' in text
        assert "rusage all" in text
        assert text.rstrip().endswith(".end")


def test_offset_deck_passes_map_to_levels():
    text = control(gen.offset_deck())
    assert "foreach level 0 0.25" in text
    assert 'echo "offset_mv = $offset_0"' in text
    assert 'echo "offset_low_mv = $offset_1"' in text


def test_planted_offsets_are_compared_with_their_signs():
    text = control(gen.known_deck())
    assert "foreach plant 0 0.015 -0.015" in text
    assert "let error_pos = abs($offset_1 - $offset_0 - 15)" in text
    assert "let error_neg = abs($offset_2 - $offset_0 + 15)" in text


def test_only_the_read_column_has_cells():
    lines = gen.offset_deck().splitlines()
    loads = [line.split()[1:3] for line in lines if line.endswith(" bitline_load") and line.startswith("x")]
    assert loads == [["bl0", "blb0"]]
    capacitors = {line.split()[1] for line in lines if line.startswith("c") and line.endswith(gen.LOAD_CAP)}
    assert capacitors == {"bl1", "blb1", "bl0r", "blb0r", "bl1r", "blb1r"}
    # every pair pin that carries a bitline is loaded
    pair = " ".join(line for line in lines if line.startswith(("xpair", "+ pchb")))
    for net in ["bl0", "blb0", "bl1", "blb1", "bl0r", "blb0r", "bl1r", "blb1r"]:
        assert f" {net} " in pair


def test_known_deck_keeps_cells_on_both_columns():
    lines = gen.known_deck().splitlines()
    loads = [line.split()[1:3] for line in lines if line.endswith(" bitline_load") and line.startswith("x")]
    assert loads == [["bl0", "blb0"], ["bl1", "blb1"]]


def test_bitline_load_alternates_stored_values():
    lines = gen.bitline_load()
    cells = [line for line in lines if line.endswith("igurin_bitcell")]
    assert len(cells) == gen.CELLS
    values = [line.split("=")[1] for line in lines if line.startswith(".ic")]
    assert values == ["0", "{vdd}"] * (gen.CELLS // 2)


def test_interpolation_stays_within_the_last_interval():
    text = control(gen.offset_deck())
    assert "let fraction = (fraction + abs(fraction)) / 2" in text
    assert "let fraction = (fraction + 1 - abs(fraction - 1)) / 2" in text
    assert "let offset = 1000 * ($dvlo + fraction * ($dvhi - $dvlo))" in text
