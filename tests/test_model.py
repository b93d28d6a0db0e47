import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))

import bench  # noqa: E402
import command_bench  # noqa: E402
import igurin_model as model  # noqa: E402


def read_path(**changes):
    values = dict(clk_act_ns=0.2, act_wl_ns=0.4, act_sae_ns=1.5, act_sae_margin_ns=1.05,
                  act_le_ns=2.0, act_le_margin_ns=1.6, icell_ua=30.0, cline_ff=60.0,
                  dv_sat_mv=1e6, line_delay_ns=0.0, sense_ref_mv=100.0, sense_ref_ns=0.8,
                  sense_tau_ns=0.1, sense_low_mv=50.0, sense_high_mv=400.0, so_q_ns=0.25, le_q_ns=0.1)
    values.update(changes)
    return model.ReadPath(**values)


def bias(**changes):
    values = dict(id_ua=50.0, gm_n_us=500.0, gm_p_us=250.0, gds_n_us=100.0, gds_p_us=150.0)
    values.update(changes)
    return model.StageBias(**values)


# offset

def test_sigma_vt_follows_the_square_root_of_the_area():
    assert model.sigma_vt_mv(3.9, 1.0, 1.0) == pytest.approx(3.9)
    assert model.sigma_vt_mv(3.9, 4.0, 1.0) == pytest.approx(1.95)


def test_gain_is_gm_over_both_output_conductances():
    assert model.first_stage_gain(bias()) == pytest.approx(2.0)


def test_offset_sigma_known_answer():
    stage = bias()
    vt_n = 3.9 / math.sqrt(7.7 * 0.13)
    vt_p = 2.2 / math.sqrt(13.0 * 0.16)
    beta_n = 0.005 / math.sqrt(7.7 * 0.13)
    beta_p = 0.0033 / math.sqrt(13.0 * 0.16)
    mirror = 2 * vt_n**2 + 2 * (vt_p * 0.5) ** 2 + 2 * (beta_n**2 + beta_p**2) * 100.0**2
    second = 2 * (3.9 / math.sqrt(0.8)) ** 2 / 4.0**2
    assert model.offset_sigma_mv(stage) == pytest.approx(math.sqrt(mirror / 2 + second))


def test_offset_grows_with_the_load_transconductance_and_falls_with_gain():
    base = model.offset_sigma_mv(bias())
    assert model.offset_sigma_mv(bias(gm_p_us=500.0)) > base
    assert model.offset_sigma_mv(bias(gds_n_us=10.0, gds_p_us=10.0)) < base


# data line

def test_line_slope_units():
    assert model.line_slope_mv_per_ns(30.0, 60.0) == pytest.approx(500.0)


def test_line_differential_is_linear_while_far_from_saturation():
    path = read_path()
    assert model.line_differential_mv(1.4, path) == pytest.approx(500.0, rel=1e-3)
    assert model.line_differential_mv(0.3, path) == 0.0


def test_line_differential_settles_at_its_saturation():
    path = read_path(dv_sat_mv=300.0)
    assert model.line_differential_mv(100.0, path) == pytest.approx(300.0)
    assert model.line_differential_mv(0.4 + 0.6, path) == pytest.approx(300.0 * (1 - math.exp(-1.0)))


def test_line_fit_recovers_its_parameters():
    t = np.array([0.25, 0.5, 1.0, 1.5, 2.0])
    dv = model.settling_mv(t, 400.0, 350.0, 0.05)
    dv_sat, delay = model.fit_line(t, dv, 400.0)
    assert dv_sat == pytest.approx(350.0, rel=1e-3)
    assert delay == pytest.approx(0.05, abs=1e-3)


def test_line_fit_refuses_a_run_without_signal():
    with pytest.raises(ValueError):
        model.fit_line([0.25, 0.5, 1.0], [10.0, 0.0, 20.0], 400.0)


# sense time

def test_sense_fit_known_answer_and_sign():
    dv = [50.0, 100.0, 200.0, 400.0]
    t = [0.8 + 0.1 * math.log(100.0 / v) for v in dv]
    reference, at_reference, tau = model.fit_sense_time(dv, t)
    assert tau == pytest.approx(0.1)
    assert model.sense_time_ns(reference, read_path(sense_ref_mv=reference, sense_ref_ns=at_reference,
                                                    sense_tau_ns=tau)) == pytest.approx(0.8 + 0.1 * math.log(100.0 / reference))


def test_sense_time_is_held_at_the_ends_of_the_runs():
    path = read_path()
    assert model.sense_time_ns(2000.0, path) == pytest.approx(model.sense_time_ns(400.0, path))
    assert model.sense_time_ns(5.0, path) == pytest.approx(model.sense_time_ns(50.0, path))


def test_sense_fit_refuses_repeated_differentials():
    with pytest.raises(ValueError):
        model.fit_sense_time([100.0, 100.0], [0.8, 0.8])


# access time

def test_access_time_through_sense_output():
    path = read_path(act_le_ns=1.0)
    # 1.1 ns of development at 500 mV/ns is 550 mV, held at 400 mV by the sense fit
    sense = 0.8 + 0.1 * math.log(100.0 / 400.0)
    assert model.access_time_ns(path) == pytest.approx(0.2 + 1.5 + sense + 0.25)


def test_access_time_takes_the_later_of_sense_and_latch_enable_in_both_orders():
    early_le = read_path(act_le_ns=1.0)
    late_le = read_path(act_le_ns=3.0)
    sense_path = model.access_time_ns(early_le)
    assert model.access_time_ns(late_le) == pytest.approx(0.2 + 3.0 + 0.1)
    assert model.access_time_ns(late_le) > sense_path


def test_margin_mode_uses_its_own_taps():
    path = read_path(act_le_ns=5.0, act_le_margin_ns=1.0)
    assert model.access_time_ns(path, margin=True) < model.access_time_ns(path)


# error rate

def test_error_rate_at_one_sigma():
    path = read_path()
    sigma = float(model.line_differential_mv(1.5, path))
    assert model.read_error_rate(1.5, path, sigma) == pytest.approx(0.158655, rel=1e-4)


def test_error_rate_falls_with_sense_delay():
    rates = model.read_error_rate(np.array([0.5, 0.6, 0.8]), read_path(), 5.0)
    assert rates[0] == pytest.approx(0.5 * math.erfc(50.0 / (math.sqrt(2) * 5.0)))
    assert rates[0] > rates[1] > rates[2]


def test_access_error_in_both_orders():
    assert model.error_pct(2.2, 2.0) == pytest.approx(10.0)
    assert model.error_pct(1.8, 2.0) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        model.error_pct(1.0, 0.0)


# runs

def test_the_bench_fails_without_its_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(command_bench.RunError):
        bench.main()


def test_worse_read_in_both_orders():
    first = [80.0, 170.0, 300.0]
    second = [70.0, 180.0, 290.0]
    assert list(model.worse_read(first, second)) == [70.0, 170.0, 290.0]
    assert list(model.worse_read(second, first)) == [70.0, 170.0, 290.0]


def test_error_log10_matches_the_rate_and_stays_finite():
    path = read_path()
    sigma = float(model.line_differential_mv(1.5, path))
    assert model.read_error_log10(1.5, path, sigma) == pytest.approx(math.log10(0.158655), rel=1e-4)
    assert model.read_error_log10(1.5, path, 1.0) < -300
    assert math.isfinite(model.read_error_log10(1.5, path, 0.5))
