#!/usr/bin/env python3
"""Model bench: block runs at one corner, the model's read path, and the macro's read for comparison."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))
import igurin_model as model  # noqa: E402
from command_bench import run_main, run_ngspice, signoff_paths, with_includes, without_drawn  # noqa: E402

DECKS = ROOT / "model" / "decks"
ACCESS_DECK = ROOT / "benches" / "access.sp"
SENSE_DIFFERENTIALS_MV = (50.0, 100.0, 200.0, 400.0)
READ_TIMES_NS = (0.25, 0.5, 1.0, 1.5, 2.0)


def main():
    header, netlist, folder = signoff_paths()

    def block(name, names, params=None, run=None):
        text = with_includes((DECKS / f"{name}.sp").read_text(), header, netlist, params)
        return run_ngspice(run or name, text, folder, names)

    # block runs
    timing = block("periphery", ["clk_act_ns", "act_wl_ns", "act_sae_ns", "act_le_ns",
                                 "act_sae_margin_ns", "act_le_margin_ns"])
    column = block("column", ["icell_ua", "cline_ff"])
    read_names = [f"dv_{int(1e3 * t)}ps_mv" for t in READ_TIMES_NS]
    reads = [block("read", read_names, {"stored": stored}, run=f"read_{stored}") for stored in (0, 1)]
    read_dv = model.worse_read(*[[run[name] for name in read_names] for run in reads])
    latch = block("latch", ["so_q_ns", "le_q_ns"])
    sense = [block("sense", ["sae_so_ns"], {"dv": dv / 1e3}, run=f"sense_{dv:.0f}mv")
             for dv in SENSE_DIFFERENTIALS_MV]
    op = block("sense_op", ["tail_v", "mirror_v"])
    devices = block("devices", ["id_n_ua", "gm_n_us", "gds_n_us", "id_p_ua", "gm_p_us", "gds_p_us"],
                    {"tail_v": op["tail_v"], "mirror_v": op["mirror_v"]})

    sense_ref_mv, sense_ref_ns, sense_tau_ns = model.fit_sense_time(
        SENSE_DIFFERENTIALS_MV, [run["sae_so_ns"] for run in sense])
    dv_sat_mv, line_delay_ns = model.fit_line(
        READ_TIMES_NS, read_dv,
        model.line_slope_mv_per_ns(column["icell_ua"], column["cline_ff"]))
    path = model.ReadPath(
        clk_act_ns=timing["clk_act_ns"], act_wl_ns=timing["act_wl_ns"],
        act_sae_ns=timing["act_sae_ns"], act_sae_margin_ns=timing["act_sae_margin_ns"],
        act_le_ns=timing["act_le_ns"], act_le_margin_ns=timing["act_le_margin_ns"],
        icell_ua=column["icell_ua"], cline_ff=column["cline_ff"],
        dv_sat_mv=dv_sat_mv, line_delay_ns=line_delay_ns,
        sense_ref_mv=sense_ref_mv, sense_ref_ns=sense_ref_ns, sense_tau_ns=sense_tau_ns,
        sense_low_mv=min(SENSE_DIFFERENTIALS_MV), sense_high_mv=max(SENSE_DIFFERENTIALS_MV),
        so_q_ns=latch["so_q_ns"], le_q_ns=latch["le_q_ns"])
    bias = model.StageBias(id_ua=devices["id_n_ua"], gm_n_us=devices["gm_n_us"], gm_p_us=devices["gm_p_us"],
                           gds_n_us=devices["gds_n_us"], gds_p_us=devices["gds_p_us"])

    # the macro's own read
    macro = run_ngspice("macro_read", with_includes(without_drawn(ACCESS_DECK.read_text()), header, netlist),
                        folder, ["access_ns"])

    # model figures
    sigma = model.offset_sigma_mv(bias)
    access = model.access_time_ns(path)
    access_margin = model.access_time_ns(path, margin=True)

    figures = {
        "icell_ua": path.icell_ua,
        "cline_ff": path.cline_ff,
        "dv_sat_mv": path.dv_sat_mv,
        "line_delay_ps": 1e3 * path.line_delay_ns,
        "clk_act_ns": path.clk_act_ns,
        "act_wl_ns": path.act_wl_ns,
        "act_sae_ns": path.act_sae_ns,
        "act_sae_margin_ns": path.act_sae_margin_ns,
        "sense_tau_ps": 1e3 * path.sense_tau_ns,
        "dv_sae_mv": float(model.line_differential_mv(path.act_sae_ns, path)),
        "dv_sae_margin_mv": float(model.line_differential_mv(path.act_sae_margin_ns, path)),
        "first_stage_gain": model.first_stage_gain(bias),
        "offset_sigma_mv": sigma,
        "error_log10_normal": model.read_error_log10(path.act_sae_ns, path, sigma),
        "error_log10_margin": model.read_error_log10(path.act_sae_margin_ns, path, sigma),
        "model_access_ns": access,
        "model_access_margin_ns": access_margin,
        "transistor_access_ns": macro["access_ns"],
        "access_error_pct": model.error_pct(access, macro["access_ns"]),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    run_main(main, "model")
