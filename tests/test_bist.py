import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "rtl"))
sys.path.insert(0, str(ROOT / "flow"))

import bist  # noqa: E402
import bist_flow  # noqa: E402

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog not installed")


def run_bench(root, kind, work):
    env = dict(os.environ, BIST_SIM_WORK=str(work))
    return subprocess.run([sys.executable, str(root / "rtl" / "bist.py"), kind], cwd=root,
                          env=env, capture_output=True, text=True)


def figure_lines(stdout):
    return [line for line in stdout.splitlines() if " = " in line]


# figure parser
def test_figure_parsed():
    assert bist.parse_figure("case clean: ok\nfailures = 2\n", "failures") == 2


@pytest.mark.parametrize("text", [
    "",
    "case clean: ok\n",
    "failures = x\n",
    "failures = -1\n",
    "failures = 1.5\n",
    "failures = 0\nfailures = 0\n",
])
def test_figure_missing_or_garbled(text):
    with pytest.raises(bist.BenchError):
        bist.parse_figure(text, "failures")


# benches
@needs_icarus
@pytest.mark.parametrize("kind, figure", [("bench", "failures"), ("reset", "unknown_outputs")])
def test_bench_clean(tmp_path, kind, figure):
    result = run_bench(ROOT, kind, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure_lines(result.stdout) == [f"{figure} = 0"]


@needs_icarus
def test_reversed_order_caught(tmp_path):
    copy = tmp_path / "tree"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    patch = ROOT / "tests" / "faults" / "bist_reversed_order.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    result = run_bench(copy, "bench", tmp_path / "sim")
    assert result.returncode == 0, result.stderr
    assert figure_lines(result.stdout) == ["failures = 1"]
    assert "case coupling" in result.stdout


@needs_icarus
def test_compile_error_fails(tmp_path):
    copy = tmp_path / "tree"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    source = copy / "rtl" / "igurin_bist.sv"
    source.write_text(source.read_text().replace("endmodule", ""))
    result = run_bench(copy, "bench", tmp_path / "sim")
    assert result.returncode != 0
    assert figure_lines(result.stdout) == []


# flow report parsers
def test_route_violations(tmp_path):
    (tmp_path / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 3}))
    assert bist_flow.route_violations(tmp_path) == 3


@pytest.mark.parametrize("content", [None, "", "{", json.dumps({}),
                                     json.dumps({"detailedroute__route__drc_errors": "0"})])
def test_route_violations_unreadable(tmp_path, content):
    if content is not None:
        (tmp_path / "5_2_route.json").write_text(content)
    with pytest.raises(bist_flow.FlowError):
        bist_flow.route_violations(tmp_path)


def test_sta_parsed():
    text = "corner_setup_slack 5.1609\ncorner_hold_slack 0.3790\ncorner_time_unit ns\n"
    assert bist_flow.parse_sta(text) == {"setup_slack": 5.1609, "hold_slack": 0.379}


@pytest.mark.parametrize("text", [
    "",
    "corner_setup_slack 5.1\ncorner_time_unit ns\n",
    "corner_setup_slack 5.1\ncorner_hold_slack nan\ncorner_time_unit ns\n",
    "corner_setup_slack 1e+30\ncorner_hold_slack 0.3\ncorner_time_unit ns\n",
    "corner_setup_slack 5100\ncorner_hold_slack 300\ncorner_time_unit ps\n",
    "corner_setup_slack 5.1\ncorner_hold_slack 0.3\ncorner_hold_slack 0.2\ncorner_time_unit ns\n",
])
def test_sta_missing_or_garbled(text):
    with pytest.raises(bist_flow.FlowError):
        bist_flow.parse_sta(text)
