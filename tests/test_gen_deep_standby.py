import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import gen_deep_standby as gen  # noqa: E402

MACRO_TEXT = (ROOT / gen.MACRO_FILE).read_text()

SMALL_MACRO = """\
.subckt igurin_sram32x8 SLEEP Q0 VDD VSS
xsleep SLEEP sleepi sleepb VDD VSS igurin_sleep_buffer
xhead sleepi good VDD vddp VSS igurin_header
xarray bl blb wl
+ VDD VSS igurin_array
xlatch d en q0 qb vddp VSS igurin_input_latch
cwire bl VSS 2f
.ends
"""


def control(text):
    return text[text.index(".control"):text.index(".endc")].splitlines()


def printed(text):
    return [line.split()[1] for line in control(text) if line.startswith("print ")]


def test_committed_decks_match_the_generator():
    for path, text in gen.decks(ROOT).items():
        assert (ROOT / path).read_text() == text, path


def test_variant_differs_from_the_macro_only_in_its_supplies():
    ports, body = gen.subcircuit(MACRO_TEXT, gen.MACRO)
    variant_ports, variant_body, groups = gen.split_variant(MACRO_TEXT)
    supplies = [gen.supply_port(group) for group in groups]
    assert len(variant_body) == len(body)
    for original, line in zip(body, variant_body):
        fields = [("VDD" if field in supplies else field) for field in line.split()]
        assert fields == original.split()
    position = ports.index("VDD")
    assert variant_ports == ports[:position] + supplies + ["VDDP"] + ports[position + 1:]
    assert {"array", "header"} <= set(groups)


def test_every_block_on_vdd_gets_its_own_port():
    ports, body, groups = gen.split_variant(SMALL_MACRO)
    assert ports == ["SLEEP", "Q0", "VDD_ARRAY", "VDD_HEADER", "VDD_SLEEP_BUFFER", "VDDP", "VSS"]
    assert groups == ["array", "header", "sleep_buffer"]
    assert body[2].split()[-3:] == ["VDD_ARRAY", "VSS", "igurin_array"]
    assert not any(field == "VDD" for line in body for field in line.split())


@pytest.mark.parametrize("line, message", [
    ("xdec a wl VDD VSS igurin_row_decoder", "in no group"),
    ("xsleep2 SLEEP s1 s2 VDD VSS igurin_sleep_buffer", "second block"),
    ("cdecap VDD VSS 1p", "in no group"),
])
def test_an_unplanned_load_on_vdd_stops_the_generator(line, message):
    text = SMALL_MACRO.replace(".ends", line + "\n.ends")
    with pytest.raises(ValueError, match=message):
        gen.split_variant(text)


def test_a_macro_without_header_or_gated_rail_is_refused():
    with pytest.raises(ValueError, match="no header"):
        gen.split_variant(SMALL_MACRO.replace("xhead sleepi good VDD", "xhead sleepi good vdd_other"))
    with pytest.raises(ValueError, match="VDDP"):
        gen.split_variant(SMALL_MACRO.replace("vddp", "vgated"))


def split_terms(text, tag=""):
    line = next(line for line in control(text) if line.startswith(f"let idd_split{tag}_ua = "))
    return sorted(line.split(" = ")[1].split(" + "))


@pytest.mark.parametrize("name, tags", [("benches/deep_standby.sp", [""]),
                                         ("benches/deep_standby_bound.sp", ["", "_retain"])])
def test_split_adds_every_group_source_fed_from_the_measured_supply(name, tags):
    text = gen.decks(ROOT)[name]
    _, _, groups = gen.split_variant(MACRO_TEXT)
    for tag in tags:
        supply = f"vdd{tag}"
        group_source = re.compile(rf"{supply}_({'|'.join(gen.GROUPS.values())})$")
        sources = [line.split() for line in text.splitlines() if group_source.match(line.split(" ")[0])]
        assert sorted(fields[0] for fields in sources) == sorted(f"{supply}_{group}" for group in groups)
        assert all(fields[1] == supply and fields[3] == "0" for fields in sources)
        assert split_terms(text, tag) == sorted(f"idd_{group}{tag}_ua" for group in groups)
        assert f"idd{tag}_ua" in printed(text) and f"idd_split{tag}_ua" in printed(text)


def test_each_measurement_has_its_own_name():
    for text in gen.decks(ROOT).values():
        names = [line.split()[2] for line in control(text) if line.startswith("meas ")]
        assert len(names) == len(set(names))


def test_bound_holds_vddp_at_0_v_at_both_supplies():
    text = gen.decks(ROOT)["benches/deep_standby_bound.sp"]
    assert "vhold vddp 0 0" in text.splitlines()
    assert "vhold_retain vddp_retain 0 0" in text.splitlines()
    assert "vdd vdd 0 {vdd}" in text.splitlines()
    assert "vdd_retain vdd_retain 0 {vretain}" in text.splitlines()
    assert "vsleep_retain sleep_retain 0 {vretain}" in text.splitlines()
    assert {"start_wrong", "start_wrong_retain"} <= set(printed(text))


def test_deep_standby_enters_sleep_from_standby_and_measures_at_the_end():
    text = gen.decks(ROOT)["benches/deep_standby.sp"]
    stop = float(re.search(r"^\.tran \S+ (\S+)n ", text, re.MULTILINE).group(1)) * 1e-9
    assert stop == pytest.approx(gen.STOP)
    windows = [tuple(float(value) * 1e-9 for value in re.search(r"from=(\S+)n to=(\S+)n", line).groups())
               for line in control(text) if line.startswith("meas tran idd")]
    assert max(end for _, end in windows) == pytest.approx(stop)
    assert min(begin for begin, _ in windows) > max(gen.VDDP_SAMPLES)
    assert "vsleep sleep 0 pwl(0 0 20n 0 20.1n {vdd})" in text.splitlines()
    assert {"start_wrong", "end_wrong", "idd_drift_pct", "vddp_drift_mv"} <= set(printed(text))


def test_bound_deck_sets_the_recorded_0_v_nodes_and_no_other(tmp_path):
    start = tmp_path / "benches" / "start"
    start.mkdir(parents=True)
    (start / "deep_standby_bound.txt").write_text(
        "# a recorded start\nxdut.pchb 0\nxdut_retain.xctl.act 0\nxdut.block 1\nxdut_retain.block 0.6667\n"
        "xdut.xarray.xrow0_col0_qb 0\nq0 0\n")
    lines = gen.bound_nodesets(tmp_path)
    settings = " ".join(line for line in lines if line.startswith(".nodeset"))
    assert re.findall(r"v\((\S+?)\)=(\S+)", settings) == [("xdut.pchb", "0"), ("xdut_retain.xctl.act", "0"),
                                                            ("q0", "0")]


def test_bound_deck_without_a_recorded_start_has_no_nodesets(tmp_path):
    assert gen.bound_nodesets(tmp_path) == []
    assert ".nodeset" not in gen.bound_deck(MACRO_TEXT, tmp_path)


def test_committed_bound_deck_sets_the_periphery_of_both_instances():
    text = (ROOT / "benches" / "deep_standby_bound.sp").read_text()
    assert "v(xdut.xctl.act)=0" in text and "v(xdut_retain.xctl.act)=0" in text
    assert not re.search(r"^\.nodeset .*xarray", text, re.MULTILINE)
