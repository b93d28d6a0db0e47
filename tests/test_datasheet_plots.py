import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_plots as plots  # noqa: E402

RUN = """row,where,value,unit,netlist
access_time,tt temp=-40,2.05139,ns,schematic
access_time,ss_cold temp=105,3.48022,ns,schematic
standby_current,ff_hot,2.632804,uA,schematic
"""

MODEL = """corner,name,value
tt,icell_ua,60.0
tt,cline_ff,60.0
tt,act_wl_ns,0.25
tt,act_sae_ns,1.0
tt,act_sae_margin_ns,0.75
tt,dv_sat_mv,300.0
tt,line_delay_ps,50.0
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def access_row(where, value):
    return {"row": "access_time", "where": where, "value": value, "unit": "ns", "netlist": "schematic"}


# reader

def test_run_table_values(tmp_path):
    rows = plots.read_run(write(tmp_path, "run.csv", RUN))
    assert len(rows) == 3
    assert rows[1]["where"] == "ss_cold temp=105"
    assert rows[1]["value"] == 3.48022
    assert rows[2]["unit"] == "uA"


def test_model_table_values(tmp_path):
    figures = plots.read_model(write(tmp_path, "model.csv", MODEL))
    assert figures["tt"]["icell_ua"] == 60.0
    assert figures["tt"]["line_delay_ps"] == 50.0


def test_read_path_takes_ps_figures(tmp_path):
    path = plots.read_path(plots.read_model(write(tmp_path, "model.csv", MODEL))["tt"])
    assert path.line_delay_ns == pytest.approx(0.05)
    assert path.dv_sat_mv == 300.0
    assert math.isnan(path.so_q_ns)


def test_standby_table_values(tmp_path):
    rows = plots.read_standby(write(tmp_path, "standby.csv", "corner,temp_c,idd_ua\nff_hot,-40,0.059145\n"))
    assert rows == [{"corner": "ff_hot", "temp_c": -40.0, "idd_ua": 0.059145}]


def test_wake_table_values(tmp_path):
    text = "time_ns,sleep_v,vddp_v,wl15_v,bl0_v,block_v,idd_ma\n0.0,1.08,0.0,0.0,0.02,1.08,0.0\n"
    rows = plots.read_wake(write(tmp_path, "wake.csv", text))
    assert rows[0]["vddp_v"] == 0.0 and rows[0]["sleep_v"] == 1.08


def test_deep_standby_table_values(tmp_path):
    text = "corner,temp_c,supply,idd_ua\nff_hot,105,vretain,0.70183\n"
    rows = plots.read_deep_standby(write(tmp_path, "deep.csv", text))
    assert rows == [{"corner": "ff_hot", "temp_c": 105.0, "supply": "vretain", "idd_ua": 0.70183}]


def test_deep_standby_supply_must_be_known(tmp_path):
    with pytest.raises(ValueError, match="neither vdd nor vretain"):
        plots.read_deep_standby(write(tmp_path, "deep.csv", "corner,temp_c,supply,idd_ua\ntt,25,vbench,1\n"))


def test_deep_standby_limit_is_the_bound_row():
    assert plots.own_limit("deep_standby_bound") == 1.5


# failures

def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        plots.read_run(tmp_path / "absent.csv")


@pytest.mark.parametrize("text", [
    RUN + "access_time,tt temp=25,2.13,ns\n",
    RUN + "access_time,tt temp=25,2.13,ns,schematic,extra\n",
    RUN + "access_time,tt temp=25,fast,ns,schematic\n",
    RUN + "access_time,tt temp=25,nan,ns,schematic\n",
    RUN.replace("row,where", "row;where"),
    "row,where,value,unit,netlist\n",
    "",
])
def test_garbled_run_table_raises(tmp_path, text):
    with pytest.raises(ValueError):
        plots.read_run(write(tmp_path, "run.csv", text))


def test_repeated_model_figure_raises(tmp_path):
    with pytest.raises(ValueError):
        plots.read_model(write(tmp_path, "model.csv", MODEL + "tt,icell_ua,61.0\n"))


def test_model_table_without_line_figures_raises(tmp_path):
    text = "".join(line for line in MODEL.splitlines(keepends=True) if not line.startswith("tt,dv_sat_mv"))
    figures = plots.read_model(write(tmp_path, "model.csv", text))
    with pytest.raises(ValueError, match="dv_sat_mv"):
        plots.read_path(figures["tt"])


# derived figures

def test_worst_access_in_either_order():
    slow = access_row("ss_cold temp=105", 3.48022)
    fast = access_row("ff_hot temp=-40", 1.40331)
    assert plots.worst_access([slow, fast]) == (3.48022, "ss_cold temp=105")
    assert plots.worst_access([fast, slow]) == (3.48022, "ss_cold temp=105")


def test_access_curves_sorted_by_temperature():
    rows = [access_row("tt temp=105", 2.27611), access_row("tt temp=-40", 2.05139), access_row("tt temp=25", 2.13471)]
    assert plots.access_by_corner(rows) == {"tt": [(-40.0, 2.05139), (25.0, 2.13471), (105.0, 2.27611)]}


def test_access_without_temperature_raises():
    with pytest.raises(ValueError):
        plots.access_by_corner([access_row("tt", 2.1)])


# committed tables

def test_committed_run_table():
    rows = plots.read_run()
    assert len(plots.access_by_corner(rows)) == 5
    assert plots.worst_access(rows) == (2.77829, "ss_cold temp=105")
