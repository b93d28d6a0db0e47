"""Read path of the igurin macro: offset, bitline differential, access time and read error rate."""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import curve_fit
from scipy.special import log_ndtr, ndtr

# the kit's threshold and current factor mismatch, per square root of gate area
AVT_NMOS_MV_UM = 3.9
AVT_PMOS_MV_UM = 2.2
ABETA_NMOS_PCT_UM = 0.5
ABETA_PMOS_PCT_UM = 0.33

# sense amplifier devices
INPUT_W_UM, INPUT_L_UM = 7.7, 0.13
LOAD_W_UM, LOAD_L_UM = 13.0, 0.16
SECOND_W_UM, SECOND_L_UM = 2.0, 0.4


@dataclass
class StageBias:
    id_ua: float
    gm_n_us: float
    gm_p_us: float
    gds_n_us: float
    gds_p_us: float


@dataclass
class ReadPath:
    clk_act_ns: float
    act_wl_ns: float
    act_sae_ns: float
    act_sae_margin_ns: float
    act_le_ns: float
    act_le_margin_ns: float
    icell_ua: float
    cline_ff: float
    dv_sat_mv: float
    line_delay_ns: float
    sense_ref_mv: float
    sense_ref_ns: float
    sense_tau_ns: float
    sense_low_mv: float
    sense_high_mv: float
    so_q_ns: float
    le_q_ns: float


def sigma_vt_mv(avt_mv_um, w_um, l_um):
    return avt_mv_um / np.sqrt(w_um * l_um)


def sigma_beta(abeta_pct_um, w_um, l_um):
    return abeta_pct_um / 100 / np.sqrt(w_um * l_um)


def first_stage_gain(bias):
    return bias.gm_n_us / (bias.gds_n_us + bias.gds_p_us)


def offset_sigma_mv(bias):
    """Input-referred offset of the cascade, one sigma."""
    vt_n = sigma_vt_mv(AVT_NMOS_MV_UM, INPUT_W_UM, INPUT_L_UM)
    vt_p = sigma_vt_mv(AVT_PMOS_MV_UM, LOAD_W_UM, LOAD_L_UM)
    beta_n = sigma_beta(ABETA_NMOS_PCT_UM, INPUT_W_UM, INPUT_L_UM)
    beta_p = sigma_beta(ABETA_PMOS_PCT_UM, LOAD_W_UM, LOAD_L_UM)
    overdrive_mv = 1e3 * bias.id_ua / bias.gm_n_us

    # one mirror: its pair, its loads scaled by gm_p/gm_n, and the current factors
    mirror = (2 * vt_n**2 + 2 * (vt_p * bias.gm_p_us / bias.gm_n_us) ** 2
              + 2 * (beta_n**2 + beta_p**2) * overdrive_mv**2)

    # S1 - S1B averages the two mirrors
    first = mirror / 2

    # second stage pair, divided by the differential gain of the first stage
    vt_2 = sigma_vt_mv(AVT_NMOS_MV_UM, SECOND_W_UM, SECOND_L_UM)
    second = 2 * vt_2**2 / (2 * first_stage_gain(bias)) ** 2

    return float(np.sqrt(first + second))


def line_slope_mv_per_ns(icell_ua, cline_ff):
    return 1e3 * icell_ua / cline_ff


def settling_mv(t_ns, slope_mv_per_ns, dv_sat_mv, delay_ns):
    """Cell current into the line, fading as the PMOS mux loses drive toward the line's floor."""
    t = np.clip(np.asarray(t_ns, dtype=float) - delay_ns, 0, None)
    return dv_sat_mv * (1 - np.exp(-slope_mv_per_ns * t / dv_sat_mv))


def fit_line(t_ns, dv_mv, slope_mv_per_ns):
    """Saturation and delay of the data line differential, its first slope held at Icell / Cline."""
    t = np.asarray(t_ns, dtype=float)
    dv = np.asarray(dv_mv, dtype=float)
    if t.size < 3 or np.any(dv <= 0):
        raise ValueError("the line fit needs three or more positive differentials")
    (dv_sat, delay), _ = curve_fit(lambda x, a, b: settling_mv(x, slope_mv_per_ns, a, b), t, dv,
                                   p0=(1.5 * dv.max(), 0.0), bounds=([dv.max(), -1.0], [5e3, 1.0]))
    return float(dv_sat), float(delay)


def worse_read(first_mv, second_mv):
    """The smaller differential of the two stored values at each time."""
    return np.minimum(np.asarray(first_mv, dtype=float), np.asarray(second_mv, dtype=float))


def line_differential_mv(t_ns, path):
    """Data line differential t_ns after ACT."""
    slope = line_slope_mv_per_ns(path.icell_ua, path.cline_ff)
    return settling_mv(np.asarray(t_ns, dtype=float) - path.act_wl_ns, slope, path.dv_sat_mv, path.line_delay_ns)


def fit_sense_time(dv_mv, t_ns):
    """SAE to SO = t_ref + tau ln(dv_ref / dv), fitted on the runs; dv_ref is the middle run."""
    dv = np.asarray(dv_mv, dtype=float)
    t = np.asarray(t_ns, dtype=float)
    if dv.size < 2 or np.any(dv <= 0) or np.unique(dv).size != dv.size:
        raise ValueError("sense time fit needs two or more distinct positive differentials")
    slope, intercept = np.polyfit(np.log(dv), t, 1)
    reference = float(np.median(dv))
    return reference, float(intercept + slope * np.log(reference)), float(-slope)


def sense_time_ns(dv_mv, path):
    """Held to the runs' range, since the second stage's enable delay sets the time at large differentials."""
    dv = np.clip(np.asarray(dv_mv, dtype=float), path.sense_low_mv, path.sense_high_mv)
    return path.sense_ref_ns + path.sense_tau_ns * np.log(path.sense_ref_mv / dv)


def access_time_ns(path, margin=False):
    """Clock to Q, from the later of SO and LE through the output latch."""
    act_sae = path.act_sae_margin_ns if margin else path.act_sae_ns
    act_le = path.act_le_margin_ns if margin else path.act_le_ns
    dv = line_differential_mv(act_sae, path)
    so = act_sae + sense_time_ns(dv, path)
    q = max(so + path.so_q_ns, act_le + path.le_q_ns)
    return float(path.clk_act_ns + q)


def read_error_rate(sense_delay_ns, path, sigma_mv):
    """Chance that the offset exceeds the differential at sense enable, and opposes it."""
    dv = line_differential_mv(sense_delay_ns, path)
    return ndtr(-dv / sigma_mv)


def read_error_log10(sense_delay_ns, path, sigma_mv):
    """log10 of the read error rate, kept finite far below what a double can hold."""
    dv = line_differential_mv(sense_delay_ns, path)
    return float(log_ndtr(-dv / sigma_mv) / np.log(10))


def error_pct(model, transistors):
    if transistors <= 0:
        raise ValueError("transistor access time must be positive")
    return 100 * abs(model - transistors) / transistors
