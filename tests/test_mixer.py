"""Tests of model/mixer.py."""

import importlib.util
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from model.mixer import (
    ModelInputError,
    Params,
    Table,
    check_hold,
    cg_error_db,
    clip_factor,
    conversion_gain,
    describing_function,
    figures,
    iip3_dbm,
    leakage_draws_dbm,
    load_params,
    load_switch,
    load_transfer,
    nf_ssb_db,
    offset_3sigma_mv,
    offset_draws_mv,
    p1db_sweep,
    tail_efficiency,
)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "model")
MIXER = os.path.join(ROOT, "model", "mixer.py")


def case(*names):
    return os.path.join(CASES, *names)


def folder(name):
    """(params, transfer, switch) of one case folder."""
    return (load_params(case(name, "params.csv")), load_transfer(case(name, "transfer.csv")),
            load_switch(case(name, "switch.csv")))


def changed(p, **values):
    """A copy of Params p with some values replaced."""
    q = Params(p, p.path, p.units)
    q.update(values)
    return q


def table(f, lo=-0.3, hi=0.3, step=0.01, path="made-here"):
    x = np.round(np.arange(lo, hi + step / 2, step), 10)
    return Table(x, f(x), path, ("vg_v", "id_ma"))


# ------------------------------------------------------------------------------------ the cases

def test_case_files_are_what_the_script_writes(tmp_path):
    spec = importlib.util.spec_from_file_location("gen_model_cases", case("gen_model_cases.py"))
    gen = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(gen)
    gen.write_all(str(tmp_path))
    written = gen.files()
    for name in written:
        with open(case(name), encoding="ascii") as a, open(tmp_path / name, encoding="ascii") as b:
            text = a.read()
            assert text == b.read(), f"{name} differs from what gen_model_cases.py writes"
        assert text.splitlines()[0] == gen.FIRST_LINE, f"{name}: first line does not say it is generated"
    on_disk = {os.path.relpath(os.path.join(d, f), CASES) for d, _, fs in os.walk(CASES) for f in fs
               if f.endswith(".csv")}
    assert on_disk == set(written), "csv files in tests/cases/model/ that the script does not write"


def test_model_input_error_is_a_value_error():
    assert issubclass(ModelInputError, ValueError)


# ------------------------------------------------------------------------------ conversion gain

def test_conversion_gain_round_by_hand():
    p, _, _ = folder("round")
    cg = conversion_gain(p)
    # CG_ifc = gc*|Z_diff(f_IF)|/2 = 0.010 S * 800/2 ohm = 4 -> 20*log10(4) = 12.0412 dB
    # CG = 4 * a_out = 2 -> 6.0206 dB
    assert cg["cg_ifc_db"] == pytest.approx(12.041200, abs=1e-5)
    assert cg["cg_db"] == pytest.approx(6.020600, abs=1e-5)
    f = cg["factors_db"]
    # (2/pi)*0.020*500 = 6.36620 -> 16.0776 dB; eta = 10/((2/pi)*20) = pi/4 -> -2.0982 dB;
    # H_IF = 800/1000 -> -1.9382 dB; Z_dc = 1000/(2*500) = 1 -> 0 dB; a_out 0.5 -> -6.0206 dB
    assert f["gm_rl"] == pytest.approx(16.0776, abs=1e-4)
    assert f["eta_sw"] == pytest.approx(-2.0982, abs=1e-4)
    assert f["h_if"] == pytest.approx(-1.9382, abs=1e-4)
    assert f["z_dc"] == pytest.approx(0.0, abs=1e-12)
    assert f["a_out"] == pytest.approx(-6.0206, abs=1e-4)
    assert sum(f.values()) == pytest.approx(cg["cg_db"], abs=1e-9)


def test_conversion_gain_dc_load_not_two_rl():
    # |Z_diff| at 1 kHz 900 ohm against 2*R_L = 1000: Z_dc = 0.9 (-0.9151 dB), H_IF = 800/900
    # (+1.0231 dB against 0.8); the total stays gc*800/2*0.5 = 2 (6.0206 dB)
    p, _, _ = folder("round")
    cg = conversion_gain(changed(p, zdiff_dc_ohm=900.0))
    assert cg["factors_db"]["z_dc"] == pytest.approx(20 * math.log10(0.9), abs=1e-12)
    assert cg["cg_db"] == pytest.approx(6.020600, abs=1e-5)
    assert sum(cg["factors_db"].values()) == pytest.approx(cg["cg_db"], abs=1e-9)


# ------------------------------------------------------------------------------ TAIL at the RF

def test_tail_efficiency_by_hand():
    p, _, _ = folder("round")
    w = 2 * math.pi * 1e9
    assert tail_efficiency(p) == pytest.approx(1.0, abs=1e-12)
    # C_ds alone: |g - jwC| / |g + jwC| = 1 (the off side's current turns the phase, not the size)
    assert tail_efficiency(changed(p, c_ds_off_ff=200.0)) == pytest.approx(1.0, abs=1e-12)
    # C_tail alone, w*C = g: 1/sqrt(2)
    c = 20e-3 / w * 1e15
    assert tail_efficiency(changed(p, c_tail_ff=c)) == pytest.approx(1 / math.sqrt(2), abs=1e-12)
    cg = conversion_gain(changed(p, c_tail_ff=c))
    assert cg["factors_db"]["eta_tail"] == pytest.approx(-3.0103, abs=1e-4)
    assert sum(cg["factors_db"].values()) == pytest.approx(cg["cg_db"], abs=1e-9)


def test_bleeder_floor_clips_the_switch_current():
    # id = 2 + 20 v (mA): with I_bl = 1 mA the switches run out at v = -0.05 V
    t = table(lambda v: 2 + 20 * v)
    i1, i0 = describing_function(t, 0.04, floor_ma=1.0)
    assert i1 == pytest.approx(0.8, abs=1e-9) and i0 == pytest.approx(1.0, abs=1e-9)
    i1, i0 = describing_function(t, 0.1, floor_ma=1.0)
    # 1 + 2 cos t clipped at 0 below cos t = -1/2: mean and fundamental by hand
    phi = 2 * math.pi / 3
    mean = (phi + 2 * math.sin(phi)) / math.pi
    fund = (2 * math.sin(phi) + 2 * phi + math.sin(2 * phi)) / math.pi
    assert i0 == pytest.approx(mean, rel=1e-3) and i1 == pytest.approx(fund, rel=1e-3)


# ------------------------------------------------------------------------- describing function

@pytest.mark.parametrize("a", [0.01, 0.05, 0.1, 0.2, 0.3])
def test_describing_function_pure_cubic(a):
    # id = 1 + 20 v - 460 v^3: I1 = g1 A + (3/4) g3 A^3 = 20 A - 345 A^3, I0 = 1 at every A
    # (A = 0.1: I1 = 2 - 0.345 = 1.655 mA)
    t = table(lambda v: 1 + 20 * v - 460 * v ** 3)
    i1, i0 = describing_function(t, a)
    assert i1 == pytest.approx(20 * a - 345 * a ** 3, abs=1e-9)
    assert i0 == pytest.approx(1.0, abs=1e-9)


def test_describing_function_square_law_rectifies():
    # id = 2 (1 + v/0.4)^2 = 2 + 10 v + 12.5 v^2: I1 = 10 A (no compression),
    # I0 = 2 + 12.5 A^2/2 = 2 + 6.25 A^2; at A = 0.2: I1 = 2 mA, I0 = 2.25 mA
    t = table(lambda v: 2 * (1 + v / 0.4) ** 2)
    i1, i0 = describing_function(t, 0.2)
    assert i1 == pytest.approx(2.0, abs=1e-9)
    assert i0 == pytest.approx(2.25, abs=1e-9)


def test_describing_function_refuses_past_the_table():
    t = table(lambda v: 1 + 20 * v, path="short-table")
    with pytest.raises(ModelInputError, match="short-table.*no extrapolation"):
        describing_function(t, 0.31)


# -------------------------------------------------------------------------------------- IIP3

def test_iip3_pure_cubic_by_hand():
    # g1 = 20 mA/V, g3 = -460 mA/V^3: A = sqrt((4/3)*20/460) = 0.240772 V at G,
    # V_oc = A/0.5 = 0.481543 V, P = V_oc^2/(8*50) = 5.79710e-4 W -> -2.36789 dBm
    _, t, _ = folder("round")
    assert iip3_dbm(t, 0.5, 50.0) == pytest.approx(-2.36789, abs=1e-4)


def test_iip3_refuses_a_table_without_third_order():
    t = table(lambda v: 2 * (1 + v / 0.4) ** 2, path="square-law")
    with pytest.raises(ModelInputError, match="square-law.*third-order"):
        iip3_dbm(t, 0.5, 50.0)


# ---------------------------------------------------------------------------------------- NF

def test_nf_by_hand():
    # gm 20 mS, Rs 50, RL 500, gamma 1: 1 + 1/(0.02*50) + 2/(0.02^2*50*500) = 1 + 1 + 0.2 = 2.2;
    # (pi^2/4)*2.2 = 5.42828 -> 7.34662 dB
    assert nf_ssb_db(20.0, 50.0, 500.0, 1.0) == pytest.approx(7.34662, abs=1e-5)
    # gm 40 mS, Rs 50, RL 400, gamma 0.8: 1 + 0.8/2 + 2/(0.0016*50*400) = 1.4625;
    # 2.467401*1.4625 = 3.60857 -> 5.57335 dB
    assert nf_ssb_db(40.0, 50.0, 400.0, 0.8) == pytest.approx(5.57335, abs=1e-5)


# ------------------------------------------------------------------------------------ offset

def test_offset_3sigma_by_hand():
    # sigma_sf = 3.9/sqrt(30.42*0.5) = 1 mV, sigma_sk = 3.9/sqrt(15.21*1) = 1 mV,
    # side = sqrt(1 + 0.75^2) = 1.25 mV, diff = 1.25*sqrt(2) = 1.76777 mV, 3 sigma = 5.30330 mV
    p, _, _ = folder("round")
    assert offset_3sigma_mv(p) == pytest.approx(5.30330, abs=1e-5)


def test_offset_monte_carlo_against_analytic():
    p, _, _ = folder("round")
    analytic = offset_3sigma_mv(p)
    d = offset_draws_mv(p)
    assert d.shape == (1000,)
    assert np.array_equal(d, offset_draws_mv(p)), "fixed seed: the same draws each time"
    # 1000 draws: the standard deviation is known to about 1/sqrt(2000) = 2.2 %
    assert 3 * np.std(d, ddof=1) == pytest.approx(analytic, rel=0.05)
    assert 3 * np.std(offset_draws_mv(p, n=40000), ddof=1) == pytest.approx(analytic, rel=0.02)
    # zero mean: within 4 standard errors, 4*(analytic/3)/sqrt(1000)
    assert abs(np.mean(d)) < 4 * (analytic / 3) / math.sqrt(1000)


# ----------------------------------------------------------------------------------- leakage

def test_leakage_without_mismatch_is_leak0():
    # leak0 = 100 uV: (1e-4)^2/(2*50) = 1e-10 W = -70 dBm, every draw
    p, _, _ = folder("round")
    d = leakage_draws_dbm(changed(p, kvt_re=0.0, kvt_im=0.0))
    assert d.shape == (1000,)
    assert np.allclose(d, -70.0, atol=1e-9)


def test_leakage_mismatch_only_mean_power():
    # sigma_sw^2 = 3.9^2/(240*0.13) = 0.4875 mV^2; var(dVT_P - dVT_N) = 0.975e-6 V^2;
    # mean |kvt*d|^2 = 0.05^2*0.975e-6 = 2.4375e-9 V^2; /(2*50) = 2.4375e-11 W (-76.131 dBm)
    p, _, _ = folder("round")
    d = leakage_draws_dbm(changed(p, leak0_re_v=0.0, leak0_im_v=0.0), n=40000)
    mean_w = np.mean(10 ** (d / 10) * 1e-3)
    assert mean_w == pytest.approx(2.4375e-11, rel=0.03)


def test_leakage_refuses_no_leakage_at_all():
    p, _, _ = folder("round")
    with pytest.raises(ModelInputError, match="params.csv"):
        leakage_draws_dbm(changed(p, leak0_re_v=0.0, leak0_im_v=0.0, kvt_re=0.0, kvt_im=0.0))


# ---------------------------------------------------------------------------------- clipping

def test_clip_factor_is_one_where_the_switch_is_saturated():
    _, _, s = folder("round")
    # drain from 0.68 - 0.15 to 0.68 + 0.15 V, all above the table's 0.3 V knee: c = 1, k = 1
    assert clip_factor(0.15, 0.70, 0.02, s) == pytest.approx(1.0, abs=1e-12)


def test_clip_factor_step_by_hand():
    # c = 0 below 0.55 V, 1 above (a step); V_0 = V_m - v_lo = 0.68 V, a = 0.26 V.
    # c = 0 where 0.68 - 0.26 cos t < 0.55, i.e. cos t > u = 0.13/0.26 = 0.5, t < pi/3:
    # k = 1 - (2/pi)[t/2 + sin(2t)/4] at t = pi/3 = 1 - (2/pi)(0.523599 + 0.216506) = 0.528834
    s = Table([0.0, 0.55 - 1e-9, 0.55, 1.2], [0.0, 0.0, 1.0, 1.0], "step", ("vd_v", "i_ratio"))
    assert clip_factor(0.26, 0.70, 0.02, s) == pytest.approx(0.528834, abs=1e-3)


def test_clip_factor_refuses_past_the_table():
    _, _, s = folder("round")
    with pytest.raises(ModelInputError, match="switch.csv.*no extrapolation"):
        clip_factor(0.7, 0.70, 0.02, s)


# ------------------------------------------------------------------------------------- P1dB

def test_sweep_small_signal_gain_is_cg():
    p, t, s = folder("round")
    cg = conversion_gain(p)["cg_db"]
    r = p1db_sweep(p, t, s, pin_dbm=[-80.0, -70.0])
    assert r["gain_db"] == pytest.approx([cg, cg], abs=1e-5)
    # at -30 dBm: A = 0.5*2*sqrt(2*50*1e-6) = 0.01 V, I1/(g1 A) = 1 - (3/4)(460/20)(1e-4)
    # = 0.998275 -> -0.01500 dB below CG
    r = p1db_sweep(p, t, s)
    assert r["pin_dbm"][0] == -30.0 and r["pin_dbm"][-1] == -10.0 and r["pin_dbm"].size == 41
    assert r["gain_db"][0] == pytest.approx(cg - 0.015, abs=1e-4)


def test_p1db_pure_cubic_by_hand():
    # A_1dB = sqrt(0.145*|g1/g3|) = sqrt(0.145*20/460) = 0.079400 V at G, V_oc = 0.158800 V,
    # P = V_oc^2/(8*50) = 6.3043e-5 W -> -12.004 dBm.
    # The sweep refers to its -30 dBm point, already 0.015 dB down: the gain ratio must reach
    # 0.891251*(1 - 0.001725) = 0.889714, x = 0.110286 = 17.25 A^2, A = 0.079959 V,
    # V_oc = 0.159918 V -> -11.943 dBm
    p, t, s = folder("round")
    r = p1db_sweep(p, t, s)
    assert r["p1db_dbm"] == pytest.approx(-12.004, abs=0.1)
    assert r["p1db_dbm"] == pytest.approx(-11.943, abs=0.01)
    assert np.all(r["k"] == pytest.approx(1.0, abs=1e-9)), "no clipping in the round case"
    assert np.all(np.abs(r["di0_ma"]) < 1e-9), "a pure cubic rectifies nothing"


def test_p1db_not_reached():
    # id = 2 + 20 v - 46 v^3: at -10 dBm A = 0.1 V, I1/(g1 A) = 1 - 0.75*2.3*0.01 = 0.98275
    # (-0.15114 dB); at -30 dBm 1 - 1.725e-4 (-0.00150 dB): compression at the end 0.14964 dB
    p, t, s = folder("mild")
    r = p1db_sweep(p, t, s)
    assert r["p1db_dbm"] is None
    assert r["compression_end_db"] == pytest.approx(0.14964, abs=1e-4)


def test_clipping_lowers_the_gain():
    p, t, s_flat = folder("mild")
    _, _, s_clip = folder("clip")
    flat = p1db_sweep(p, t, s_flat)
    clip = p1db_sweep(p, t, s_clip)
    # at -30 dBm the drain swings 0.68 +- 0.020 V, above clip's 0.6 V knee: same gain
    assert clip["gain_db"][0] == pytest.approx(flat["gain_db"][0], abs=1e-9)
    # at -10 dBm the linear swing would take the drain to 0.68 - 0.197 = 0.483 V, below the knee:
    # the gain falls
    assert clip["k"][-1] < 0.9
    assert clip["gain_db"][-1] < flat["gain_db"][-1] - 1.0
    assert np.all(np.diff(clip["gain_db"]) <= 1e-12)
    assert clip["p1db_dbm"] is not None and -16 < clip["p1db_dbm"] < -12


def test_rectified_current_lowers_the_if_mean():
    # id = 2 (1 + v/0.4)^2, gm = 10 mS: at -10 dBm A = 0.1 V, dI0 = 6.25*0.01 = 0.0625 mA,
    # V_m = 0.7 - 500*0.0625e-3/2 = 0.684375 V; no compression (I1 = 10 A)
    p, _, s = folder("round")
    p = changed(p, gm_ms=10.0)
    t = table(lambda v: 2 * (1 + v / 0.4) ** 2)
    r = p1db_sweep(p, t, s, pin_dbm=[-30.0, -10.0])
    assert r["di0_ma"][-1] == pytest.approx(0.0625, abs=1e-9)
    assert r["v_m_v"][-1] == pytest.approx(0.684375, abs=1e-9)
    assert r["gain_db"][-1] == pytest.approx(r["gain_db"][0], abs=1e-9)


def test_sweep_refuses_a_gate_swing_past_the_table():
    # vg_over_voc = 1.6: at -11 dBm A = 1.6*0.1783 = 0.2852 V, inside the table's 0.3 V;
    # at -10.5 dBm A = 1.6*0.1888 = 0.3021 V, past it
    p, t, s = folder("mild")
    with pytest.raises(ModelInputError, match=r"transfer.csv: at -10.5 dBm.*no extrapolation"):
        p1db_sweep(changed(p, vg_over_voc=1.6), t, s)


def test_sweep_refuses_a_transfer_past_its_peak():
    # id = 2 + 20 v - 460 v^3 under vg_over_voc = 2: I1 = 20 A - 345 A^3 is negative from
    # A = sqrt(20/345) = 0.2408 V, V_oc = 0.1204 V (-14.41 dBm): from the -14 dBm point on there is
    # no fundamental to convert, refused
    p, t, s = folder("round")
    with pytest.raises(ModelInputError, match=r"transfer.csv: no fundamental current at -14 dBm"):
        p1db_sweep(changed(p, vg_over_voc=2.0), t, s)


def test_sweep_refuses_a_drain_swing_past_the_switch_table():
    p, t, _ = folder("round")
    s = Table([0.6, 1.2], [1.0, 1.0], "narrow-switch", ("vd_v", "i_ratio"))
    with pytest.raises(ModelInputError, match="narrow-switch.*no extrapolation"):
        p1db_sweep(p, t, s)


# ------------------------------------------------------------------------------- cg_error_db

@pytest.mark.parametrize("model, circuit, error", [
    (6.0, 7.0, -1.0),      # the model reads 1 dB low
    (8.5, 7.0, 1.5),       # the model reads 1.5 dB high
    (7.25, 7.25, 0.0),
])
def test_cg_error_db_is_signed(model, circuit, error):
    assert cg_error_db(model, circuit) == pytest.approx(error, abs=1e-12)


def test_cg_error_db_refuses_nan():
    with pytest.raises(ModelInputError):
        cg_error_db(6.0, float("nan"))


# ------------------------------------------------------------------------------------ figures

def test_figures_round():
    fig = figures(case("round"), cg_circuit_db=7.0)
    assert fig["cg_model_db"] == pytest.approx(6.020600, abs=1e-5)
    assert fig["cg_ifc_model_db"] == pytest.approx(12.041200, abs=1e-5)
    assert fig["iip3_model_dbm"] == pytest.approx(-2.36789, abs=1e-4)
    assert fig["nf_model_db"] == pytest.approx(7.34662, abs=1e-5)
    assert fig["offset_3sigma_mv"] == pytest.approx(5.30330, abs=1e-5)
    assert fig["cg_error_db"] == pytest.approx(6.020600 - 7.0, abs=1e-5)
    p = load_params(case("round", "params.csv"))
    leak = leakage_draws_dbm(p)
    assert fig["leak_worst30_dbm"] == np.max(leak[:30])
    assert fig["leak_p999_dbm"] == np.percentile(leak, 99.9)
    assert fig["leak_worst30_dbm"] <= fig["leak_p999_dbm"] <= np.max(leak)
    assert fig["p1db_dbm"] == pytest.approx(-11.943, abs=0.01)
    assert all(math.isfinite(v) for v in fig.values())


def test_figures_without_circuit_has_no_error_figure():
    fig = figures(case("mild"))
    assert "cg_error_db" not in fig
    assert fig["p1db_dbm"] is None
    assert fig["p1db_compression_end_db"] == pytest.approx(0.14964, abs=1e-4)


def test_check_hold_refuses_a_table_of_another_hold():
    p, _, _ = folder("round")
    t = table(lambda v: 2.5 + 20 * v - 460 * v ** 3, path="other-hold")
    with pytest.raises(ModelInputError, match="other-hold.*params.csv.*id_ma"):
        check_hold(p, t)
    t = table(lambda v: 2 + 22 * v - 460 * v ** 3, path="other-hold")
    with pytest.raises(ModelInputError, match="other-hold.*params.csv.*gm_ms"):
        check_hold(p, t)


# ---------------------------------------------------------------------------------- refusals

# (loader, file, what the message must also say); the first two lines of each file are comments,
# the header is line 3, the first parameter (vdd_v) line 4, gm_ms line 11, gc_ms line 12.
REFUSED = [
    (load_params, "bad_params_non_numeric.csv", r"line 11, column 'value': '2O\.0' is not a number"),
    (load_params, "bad_params_nan.csv", r"line 12, column 'value': nan is not finite"),
    (load_params, "bad_params_header_only.csv", "header only"),
    (load_params, "bad_params_empty.csv", "empty file"),
    (load_params, "bad_params_row_cut.csv", r"line 41: 2 fields"),
    (load_params, "bad_params_missing_column.csv", r"line 3: header is 'name,value'"),
    (load_params, "bad_params_missing_gamma.csv", "missing required parameters: gamma, kvt_im"),
    (load_params, "bad_params_duplicate.csv", r"line 42: duplicate parameter 'gm_ms' \(first on line 11\)"),
    (load_params, "bad_params_eta.csv", "eta_sw = 0.9"),
    (load_transfer, "bad_transfer_non_increasing.csv", r"line 45: vg_v = 0.1 after 0.1, not strictly increasing"),
    (load_transfer, "bad_transfer_few_rows.csv", "4 data rows, at least 5"),
    (load_transfer, "bad_transfer_short_range.csv", "covers -0.2 to 0.2 V"),
    (load_transfer, "bad_transfer_missing_column.csv", "header is 'vg_v'"),
    (load_switch, "bad_switch_not_ratio.csv", "not a current ratio"),
    (load_params, "no_such_params.csv", "no such file"),
]


@pytest.mark.parametrize("loader, name, says", REFUSED, ids=[r[1] for r in REFUSED])
def test_refused(loader, name, says):
    path = case(name)
    with pytest.raises(ModelInputError) as info:
        loader(path)
    message = str(info.value)
    assert message.startswith(path + ":"), f"the message does not name the file: {message}"
    assert info.match(says)


def test_refused_missing_file_in_folder():
    with pytest.raises(ModelInputError, match=r"bad_missing_file[/\\]switch\.csv: no such file"):
        figures(case("bad_missing_file"))


# ------------------------------------------------------------------------------- command line

def run(*args):
    return subprocess.run([sys.executable, MIXER, *args], capture_output=True, text=True, cwd=ROOT)


def test_cli_prints_figures():
    r = run(case("round"), "--cg-circuit", "7")
    assert r.returncode == 0, r.stderr
    got = dict(line.split(" = ") for line in r.stdout.splitlines())
    assert float(got["cg_model_db"]) == pytest.approx(6.0206, abs=1e-4)
    assert float(got["cg_error_db"]) == pytest.approx(-0.9794, abs=1e-4)
    assert float(got["p1db_dbm"]) == pytest.approx(-11.943, abs=0.01)


def test_cli_p1db_not_reached_is_no_number():
    r = run(case("mild"))
    assert r.returncode == 0, r.stderr
    lines = r.stdout.splitlines()
    assert not any(line.startswith("p1db_dbm") for line in lines)
    plain = [line for line in lines if "not reached" in line]
    assert len(plain) == 1 and " = " not in plain[0] and "-10 dBm" in plain[0] and "0.150 dB" in plain[0]


def test_cli_bad_input_exits_non_zero():
    r = run(case("bad_missing_file"))
    assert r.returncode != 0
    assert r.stdout == ""
    assert "switch.csv: no such file" in r.stderr


def test_rf_ripple_deepens_the_switch_trough():
    # mild with clip's switch, 50 ohm from M_GM's RF current to each IF node: at -10 dBm I1 = 2 - 0.75*46*1e-3
    # = 1.9655 mA, a ripple of 98.3 mV that takes the trough below the 0.6 V knee sooner; at -30 dBm 10 mV,
    # the trough still at 0.63 V, above the knee: the same gain
    p, t, _ = folder("mild")
    _, _, s_clip = folder("clip")
    plain = p1db_sweep(p, t, s_clip)
    rippled = p1db_sweep(changed(p, z_rf_ifc_ohm=50.0), t, s_clip)
    assert rippled["v_rf_v"] == pytest.approx(1e-3 * rippled["i1_ma"] * 50.0, rel=1e-12)
    assert rippled["v_rf_v"][-1] == pytest.approx(0.098275, abs=1e-6)
    assert np.all(plain["v_rf_v"] == 0.0)
    assert rippled["gain_db"][0] == pytest.approx(plain["gain_db"][0], abs=1e-9)
    assert rippled["k"][-1] < plain["k"][-1]
    assert rippled["p1db_dbm"] < plain["p1db_dbm"] - 0.5


def test_followers_carry_the_rf_ripple():
    # a follower that loses gain linearly from 0.2 V to half at 1 V a side, read at the IF amplitude plus
    # the RF ripple: the output falls by exactly r(a + v_rf) against no follower table
    p, t, s = folder("mild")
    p = changed(p, z_rf_ifc_ohm=100.0)
    follower = Table(np.array([0.005, 0.2, 1.0]), np.array([1.0, 1.0, 0.5]), "made-here", ("a_if_v", "a_out_ratio"))
    bare = p1db_sweep(p, t, s, pin_dbm=[-30.0, -10.0])
    loaded = p1db_sweep(p, t, s, pin_dbm=[-30.0, -10.0], follower=follower)
    swing = bare["a_v"][-1] + bare["v_rf_v"][-1]
    assert swing > 0.2
    r = 1.0 - 0.5 * (swing - 0.2) / 0.8
    assert loaded["gain_db"][-1] - bare["gain_db"][-1] == pytest.approx(20 * np.log10(r), abs=1e-9)
    assert loaded["gain_db"][0] == pytest.approx(bare["gain_db"][0], abs=1e-9)


def test_figures_without_the_large_signal_path():
    fig = figures(case("round"), cg_circuit_db=7.0, large_signal=False)
    assert fig["cg_model_db"] == pytest.approx(figures(case("round"))["cg_model_db"], abs=1e-12)
    assert not {"p1db_dbm", "p1db_compression_end_db", "sweep_gain_start_db"} & set(fig)
