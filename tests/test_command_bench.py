import os
import stat
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import command_bench  # noqa: E402


def test_parse_reads_the_named_figures():
    text = "Doing analysis\nt_x = 1e-9 targ=2\naccess_ns = 3.1226e+00\nother = 4\n"
    assert command_bench.parse_figures(text, ["access_ns"]) == {"access_ns": pytest.approx(3.1226)}


@pytest.mark.parametrize("text", [
    "",
    "access_ns = \n",
    "access_ns = 3.1.2\n",
    "access_ns = nan\n",
    "access_ns = 1.0\naccess_ns = 2.0\n",
])
def test_parse_fails_on_a_missing_or_garbled_figure(text):
    with pytest.raises(command_bench.RunError):
        command_bench.parse_figures(text, ["access_ns"])


def test_deck_drops_the_drawn_schematics_and_keeps_the_rest():
    deck = ("title\n.include circuit/igurin_array.sp\n.include circuit/igurin_column_pair.sp\n"
            ".include circuit/igurin_sram32x8.sp\n.end\n")
    out = command_bench.without_drawn(deck)
    assert "igurin_column_pair.sp" not in out
    assert "igurin_array.sp" not in out
    assert "igurin_sram32x8.sp" in out
    with pytest.raises(command_bench.RunError):
        command_bench.without_drawn("title\n.include circuit/igurin_column_pair.sp\n.end\n")


def test_includes_follow_the_title_line():
    out = command_bench.with_includes("title\nbody\n", "/h.spice", "/n.spice", {"dv": 0.1})
    assert out.splitlines() == ["title", ".include /h.spice", ".include /n.spice", ".param dv=0.1", "body"]


def fake_ngspice(tmp_path, monkeypatch, script):
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text("#!/bin/sh\n" + script)
    tool.chmod(tool.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tool.parent}{os.pathsep}{os.environ['PATH']}")


def test_a_run_that_stops_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'timestep too small'\nexit 1\n")
    with pytest.raises(command_bench.RunError):
        command_bench.run_ngspice("read", "title\n.end\n", tmp_path, ["access_ns"])


def test_a_run_without_its_figure_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'access_ns = failed'\nexit 0\n")
    with pytest.raises(command_bench.RunError):
        command_bench.run_ngspice("read", "title\n.end\n", tmp_path, ["access_ns"])


def test_project_includes_are_made_absolute():
    out = command_bench.rooted(".include circuit/a.sp\n.include benches/b.sp\n.include /opt/c.sp\n")
    assert out.splitlines() == [f".include {ROOT}/circuit/a.sp", f".include {ROOT}/benches/b.sp",
                                ".include /opt/c.sp"]


def test_a_failed_bench_exits_non_zero(capsys):
    def main():
        raise command_bench.RunError("segment_2 stopped")
    with pytest.raises(SystemExit) as stop:
        command_bench.run_main(main, "pattern")
    assert stop.value.code == 1
    assert "pattern bench failed: segment_2 stopped" in capsys.readouterr().err


def test_a_run_keeps_both_streams_in_its_log(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'errors = 0'\necho 'Timestep too small' >&2\nexit 3\n")
    run = command_bench.simulate("segment", "title\n.end\n", tmp_path)
    assert run.code == 3
    assert run.stdout == "errors = 0\n"
    assert run.log.read_text() == "errors = 0\nTimestep too small\n"


def test_run_time_is_the_child_cpu_not_the_wall_time(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "sleep 0.6\n")
    idle = command_bench.simulate("idle", "title\n.end\n", tmp_path)
    (tmp_path / "busy").mkdir()
    fake_ngspice(tmp_path / "busy", monkeypatch,
                 f"{sys.executable} -c 'import time\nend = time.process_time() + 0.6\n"
                 "while time.process_time() < end: pass'\n")
    busy = command_bench.simulate("busy", "title\n.end\n", tmp_path)
    assert idle.cpu_s < 0.2
    assert 0.5 < busy.cpu_s < 2.0
