"""Tests of measure/measure.py."""

import importlib.util
import math
import os

import numpy as np
import pytest

from measure.measure import (
    MeasureError,
    conversion_gain_db,
    iip3_dbm,
    last_window,
    mean_and_drift,
    nf_ssb_db,
    read_wrdata,
    tone,
    two_tone_iip3,
)

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    return os.path.join(CASES, name)


def grid(dt, n):
    """n+1 uniform time points 0..n*dt, as ngspice's linearize writes them."""
    return np.arange(n + 1) * dt


def sines(t, *tones, dc=0.0):
    """dc + sum of a*sin(2*pi*f*t + ph) over tones (a, f, ph)."""
    y = np.full_like(t, dc)
    for a, f, ph in tones:
        y += a * np.sin(2 * np.pi * f * t + ph)
    return y


# ----------------------------------------------------------------------------------- cases

def test_case_files_are_what_the_script_writes(tmp_path):
    spec = importlib.util.spec_from_file_location("gen_cases", case("gen_cases.py"))
    gen = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(gen)
    gen.write_all(str(tmp_path))
    for name in gen.files():
        with open(case(name), encoding="ascii") as a, open(tmp_path / name, encoding="ascii") as b:
            assert a.read() == b.read(), f"{name} differs from what gen_cases.py writes"


# ------------------------------------------------------------------------------ read_wrdata

def test_read_wrdata_columns():
    d = read_wrdata(case("cg_diff.txt"), ["v(ifp)", "v(ifn)", "v(g)"])
    assert set(d) == {"time", "v(ifp)", "v(ifn)", "v(g)"}
    assert d["time"].size == 441 and d["v(g)"].size == 441
    assert d["time"][1] == pytest.approx(50e-12, rel=1e-12)


def test_read_wrdata_names_case_insensitive():
    d = read_wrdata(case("cg_diff.txt"), ["V(IFP)"])
    assert "V(IFP)" in d and d["V(IFP)"].size == 441


@pytest.mark.parametrize("path, names, match", [
    ("no_such_file.txt", ["v(ifp)"], "no such"),
    ("cg_diff.txt", ["v(ifp)", "v(if_missing)"], "no column 'v\\(if_missing\\)'"),
    ("bad_unequal_rows.txt", ["v(ifp)"], "unequal length"),
    ("bad_non_numeric.txt", ["v(ifp)"], "not a number"),
    ("bad_nan.txt", ["v(ifp)"], "NaN or inf"),
    ("bad_inf.txt", ["v(ifn)"], "NaN or inf"),
    ("bad_no_singlescale.txt", ["v(ifp)"], "wr_singlescale"),
    ("bad_no_vecnames.txt", ["v(ifp)"], "wr_vecnames"),
    ("bad_header_only.txt", ["v(ifp)"], "no data rows"),
])
def test_read_wrdata_garbled(path, names, match):
    with pytest.raises(MeasureError, match=match):
        read_wrdata(case(path), names)


def test_read_wrdata_nan_in_a_column_not_asked_for():
    # 'NaN or inf anywhere': the NaN of bad_nan.txt is in v(ifp), ask only for v(ifn).
    with pytest.raises(MeasureError, match="NaN or inf"):
        read_wrdata(case("bad_nan.txt"), ["v(ifn)"])


def test_measure_error_is_a_value_error():
    assert issubclass(MeasureError, ValueError)


# ------------------------------------------------------------------------------------- tone

def test_tone_known_amplitudes_with_dc_and_phases():
    # 100 MHz, 300 MHz and 1 GHz with DC 0.45 V; 20 ps step, window [5 ns, 25 ns].
    t = grid(20e-12, 1500)
    y = sines(t, (0.7, 100e6, 0.4), (0.2, 300e6, -1.1 + np.pi / 2), (0.05, 1e9, 2.5), dc=0.45)
    for a, f in [(0.7, 100e6), (0.2, 300e6), (0.05, 1e9)]:
        assert tone(t, y, f, 5e-9, 20e-9) == pytest.approx(a, rel=1e-6)


def test_tone_window_start_between_samples():
    # t_start 0.4 step past a sample: the window takes the next 1000 samples, still 20 ns.
    t = grid(20e-12, 1500)
    y = sines(t, (0.3, 100e6, 1.0), dc=-0.2)
    assert tone(t, y, 100e6, 5e-9 + 8e-12, 20e-9) == pytest.approx(0.3, rel=1e-6)


def test_tone_uneven_steps_before_the_window_do_not_matter():
    # A coarse, uneven start-up (0..5 ns) before a uniform 20 ps window [5 ns, 25 ns].
    lead = np.array([0.0, 0.7e-9, 1.9e-9, 3.1e-9, 4.3e-9])
    t = np.concatenate([lead, 5e-9 + grid(20e-12, 1000)])
    y = sines(t, (0.3, 100e6, 1.0), dc=0.5)
    assert tone(t, y, 100e6, 5e-9, 20e-9) == pytest.approx(0.3, rel=1e-6)


def test_tone_absent_frequency_reads_zero():
    t = grid(20e-12, 1500)
    y = sines(t, (0.3, 100e6, 1.0), dc=0.5)
    assert tone(t, y, 200e6, 5e-9, 20e-9) < 1e-12


def test_tone_reads_ngspice_default_digits_only_when_written_with_enough_digits():
    # default_digits.txt: step 10 ns/360 written with 8 decimals; the rounding of the time
    # column is ~1e-5 of the step, beyond the 1e-6 uniformity limit: the benches must
    # write with `set numdgt=15`.  The same waveform at full precision reads 20 mV.
    d = read_wrdata(case("default_digits.txt"), ["v(out)"])
    with pytest.raises(MeasureError, match="uneven time step.*numdgt"):
        tone(d["time"], d["v(out)"], 100e6, 10e-9, 20e-9)
    t = grid(10e-9 / 360, 1080)
    assert tone(t, d["v(out)"], 100e6, 10e-9, 20e-9) == pytest.approx(0.02, rel=1e-6)


# ---------------------------------------------------------------------- conversion gain

def test_conversion_gain_differential_file():
    # IF 40 mV differential over RF 10 mV: CG = 20*log10(4.0) = 12.0412 dB.  The LO at
    # 900 MHz is common mode on v(ifp) and v(ifn) and cancels in the difference.
    d = read_wrdata(case("cg_diff.txt"), ["v(ifp)", "v(ifn)", "v(g)"])
    v_if = d["v(ifp)"] - d["v(ifn)"]
    cg = conversion_gain_db(d["time"], v_if, d["v(g)"], 100e6, 1e9, 2e-9, 20e-9)
    assert cg == pytest.approx(20 * math.log10(4.0), abs=1e-6)
    assert cg == pytest.approx(12.0412, abs=1e-4)


def test_conversion_gain_single_ended_ratio():
    # Loss: IF 2.5 mV over RF 10 mV is 20*log10(0.25) = -12.0412 dB.
    t = grid(50e-12, 600)
    v_rf = sines(t, (0.010, 1e9, 0.0), (0.02, 900e6, 1.0), dc=0.5)
    v_if = sines(t, (0.0025, 100e6, 0.3), (0.01, 1.9e9, 0.0), dc=0.7)
    cg = conversion_gain_db(t, v_if, v_rf, 100e6, 1e9, 10e-9, 20e-9)
    assert cg == pytest.approx(-12.0412, abs=1e-4)


def test_conversion_gain_ten_ns_window_is_too_short():
    # One period of the 100 MHz IF is fewer than the 2 periods required.
    d = read_wrdata(case("cg_diff.txt"), ["v(ifp)", "v(ifn)", "v(g)"])
    with pytest.raises(MeasureError, match="too short"):
        conversion_gain_db(d["time"], d["v(ifp)"] - d["v(ifn)"], d["v(g)"],
                           100e6, 1e9, 2e-9, 10e-9)


# -------------------------------------------------------------------------- two-tone IIP3

TT_ORDERS = [(1000e6, 1010e6, 900e6), (1010e6, 1000e6, 900e6),
             (1000e6, 1010e6, 1110e6), (1010e6, 1000e6, 1110e6)]


@pytest.mark.parametrize("f_rf1, f_rf2, f_lo", TT_ORDERS)
def test_two_tone_file_both_orders(f_rf1, f_rf2, f_lo):
    # two_tone.txt, P_in = -30 dBm per tone:
    #   low side:  A(100 MHz) = 50 mV,  A(90 MHz)  = 50 uV:
    #              IIP3 = -30 + 10*log10(0.050/50e-6)  = -30 + 10*log10(1000) = 0.0000 dBm
    #   high side: A(110 MHz) = 45 mV,  A(120 MHz) = 100 uV:
    #              IIP3 = -30 + 10*log10(0.045/100e-6) = -30 + 10*log10(450)  = -3.4679 dBm
    #   worst side: the high one, -3.4679 dBm.
    # The same with the tones given the other way round, and with a high-side LO (1110 MHz,
    # where 1010 MHz gives the 100 MHz IF).
    d = read_wrdata(case("two_tone.txt"), ["v(ifp)", "v(ifn)"])
    r = two_tone_iip3(d["time"], d["v(ifp)"] - d["v(ifn)"], f_rf1, f_rf2, f_lo, -30.0,
                      10e-9, 100e-9)
    assert r["iip3_low_dbm"] == pytest.approx(0.0, abs=1e-6)
    assert r["iip3_high_dbm"] == pytest.approx(-3.4679, abs=1e-4)
    assert r["iip3_dbm"] == r["iip3_high_dbm"]
    assert r["a_fund_low"] == pytest.approx(0.050, rel=1e-6)
    assert r["a_fund_high"] == pytest.approx(0.045, rel=1e-6)
    assert r["a_im3_low"] == pytest.approx(50e-6, rel=1e-6)
    assert r["a_im3_high"] == pytest.approx(100e-6, rel=1e-6)
    assert (r["f_fund_low"], r["f_fund_high"], r["f_im3_low"], r["f_im3_high"]) == \
        pytest.approx((100e6, 110e6, 90e6, 120e6))


@pytest.mark.parametrize("f_rf1, f_rf2", [(1000e6, 1010e6), (1010e6, 1000e6)])
def test_two_tone_worst_side_low(f_rf1, f_rf2):
    # Now the low side is worse, P_in = -25 dBm:
    #   low:  A(100) = 80 mV, A(90)  = 400 uV: IIP3 = -25 + 10*log10(200)  = -1.9897 dBm
    #   high: A(110) = 80 mV, A(120) = 80 uV:  IIP3 = -25 + 10*log10(1000) = +5.0000 dBm
    #   worst: low, -1.9897 dBm.
    t = grid(0.5e-9, 260)
    v = sines(t, (0.080, 100e6, 0.2), (0.080, 110e6, -0.3), (400e-6, 90e6, 1.1),
              (80e-6, 120e6, -2.0), (0.03, 200e6, 0.0), dc=0.01)
    r = two_tone_iip3(t, v, f_rf1, f_rf2, 900e6, -25.0, 30e-9, 100e-9)
    assert r["iip3_low_dbm"] == pytest.approx(-1.9897, abs=1e-4)
    assert r["iip3_high_dbm"] == pytest.approx(5.0, abs=1e-6)
    assert r["iip3_dbm"] == r["iip3_low_dbm"]


def test_iip3_formula():
    # -30 dBm in, fundamental 60 dB above the IM3: IIP3 = -30 + 60/2 = 0 dBm.
    assert iip3_dbm(-30.0, 0.05, 50e-6) == pytest.approx(0.0, abs=1e-12)
    # 40 dB apart: -20 + 20 = 0 dBm; the amplitude unit does not matter.
    assert iip3_dbm(-20.0, 1.0, 0.01) == pytest.approx(0.0, abs=1e-12)
    assert iip3_dbm(-20.0, 1000.0, 10.0) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("a_fund, a_im3", [(0.0, 1e-5), (0.05, 0.0), (0.05, -1e-5),
                                           (float("nan"), 1e-5), (0.05, float("inf"))])
def test_iip3_formula_bad_amplitudes(a_fund, a_im3):
    with pytest.raises(MeasureError):
        iip3_dbm(-30.0, a_fund, a_im3)


def two_tone_wave(t, noise=0.0, seed=1):
    v = sines(t, (0.05, 100e6, 0.1), (0.045, 110e6, 0.7), (50e-6, 90e6, -0.4),
              (100e-6, 120e6, 2.0))
    if noise:
        v = v + np.random.default_rng(seed).normal(0.0, noise, t.size)
    return v


def test_two_tone_im3_under_the_floor():
    # White noise of 1 mV rms over 400 samples: the median bin is ~0.1 mV, so the 50 uV and
    # 100 uV IM3 products are not 10 dB above it: not measured.
    t = grid(0.25e-9, 440)
    with pytest.raises(MeasureError, match="IM3 product at 9e\\+07 Hz not measured"):
        two_tone_iip3(t, two_tone_wave(t, noise=1e-3), 1000e6, 1010e6, 900e6, -30.0,
                      10e-9, 100e-9)


def test_two_tone_small_noise_still_measures():
    # 1 uV rms of noise: median bin ~0.1 uV, IM3 50 uV stands 54 dB above: within 0.01 dB.
    t = grid(0.25e-9, 440)
    r = two_tone_iip3(t, two_tone_wave(t, noise=1e-6), 1000e6, 1010e6, 900e6, -30.0,
                      10e-9, 100e-9)
    assert r["iip3_dbm"] == pytest.approx(-3.4679, abs=0.01)


def test_two_tone_equal_tones():
    t = grid(0.25e-9, 440)
    with pytest.raises(MeasureError, match="equal"):
        two_tone_iip3(t, two_tone_wave(t), 1000e6, 1000e6, 900e6, -30.0, 10e-9, 100e-9)


def test_two_tone_tones_on_one_if():
    # 800 and 1000 MHz around a 900 MHz LO both give 100 MHz.
    t = grid(0.25e-9, 440)
    with pytest.raises(MeasureError, match="same IF"):
        two_tone_iip3(t, two_tone_wave(t), 800e6, 1000e6, 900e6, -30.0, 10e-9, 100e-9)


def test_two_tone_window_not_whole_periods_of_spacing():
    # 95 ns holds 9.5 periods of 10 MHz.
    t = grid(0.25e-9, 440)
    with pytest.raises(MeasureError, match="periods of the tone spacing"):
        two_tone_iip3(t, two_tone_wave(t), 1000e6, 1010e6, 900e6, -30.0, 10e-9, 95e-9)


# ------------------------------------------------------------------------ garbled waveforms

def cg_wave(n=600, dt=50e-12):
    t = grid(dt, n)
    return t, sines(t, (0.04, 100e6, 0.3), dc=0.7), sines(t, (0.01, 1e9, 0.0), dc=0.5)


def test_garbled_window_beyond_data():
    t, v_if, v_rf = cg_wave()                     # data to 30 ns
    with pytest.raises(MeasureError, match="too short"):
        conversion_gain_db(t, v_if, v_rf, 100e6, 1e9, 20e-9, 20e-9)
    with pytest.raises(MeasureError, match="too short"):
        tone(t, v_if, 100e6, -1e-9, 20e-9)


def test_garbled_fewer_than_two_periods():
    t, v_if, _ = cg_wave()
    with pytest.raises(MeasureError, match="too short"):
        tone(t, v_if, 100e6, 0.0, 10e-9)


def test_garbled_uneven_step():
    t, v_if, v_rf = cg_wave()
    t_bad = t.copy()
    t_bad[300] += 1e-3 * 50e-12                   # one point off by 1e-3 of the step
    with pytest.raises(MeasureError, match="uneven time step"):
        tone(t_bad, v_if, 100e6, 5e-9, 20e-9)
    with pytest.raises(MeasureError, match="uneven time step"):
        conversion_gain_db(t_bad, v_if, v_rf, 100e6, 1e9, 5e-9, 20e-9)
    # A record as ngspice's adaptive step leaves it, not linearized.
    rng = np.random.default_rng(7)
    t_raw = np.concatenate([[0.0], np.cumsum(rng.uniform(20e-12, 80e-12, 800))])
    with pytest.raises(MeasureError, match="uneven time step"):
        tone(t_raw, sines(t_raw, (0.04, 100e6, 0.3)), 100e6, 5e-9, 20e-9)


def test_garbled_time_not_increasing():
    t, v_if, _ = cg_wave()
    t_bad = t.copy()
    t_bad[[200, 201]] = t_bad[[201, 200]]
    with pytest.raises(MeasureError, match="strictly increasing"):
        tone(t_bad, v_if, 100e6, 5e-9, 20e-9)


@pytest.mark.parametrize("where", ["v_if", "v_rf", "time"])
def test_garbled_nan(where):
    t, v_if, v_rf = cg_wave()
    {"v_if": v_if, "v_rf": v_rf, "time": t}[where][250] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        conversion_gain_db(t, v_if, v_rf, 100e6, 1e9, 5e-9, 20e-9)


def test_garbled_nan_in_two_tone():
    t = grid(0.25e-9, 440)
    v = two_tone_wave(t)
    v[100] = np.inf
    with pytest.raises(MeasureError, match="NaN or inf"):
        two_tone_iip3(t, v, 1000e6, 1010e6, 900e6, -30.0, 10e-9, 100e-9)


def test_garbled_window_not_whole_periods():
    # 25 ns holds 2.5 periods of 100 MHz.
    t, v_if, v_rf = cg_wave()
    with pytest.raises(MeasureError, match="not a whole number"):
        tone(t, v_if, 100e6, 2e-9, 25e-9)
    with pytest.raises(MeasureError, match="not a whole number"):
        conversion_gain_db(t, v_if, v_rf, 100e6, 1e9, 2e-9, 25e-9)
    # 20 ns is whole periods of 100 MHz but not of 1.025 GHz (20.5).
    with pytest.raises(MeasureError, match="not a whole number"):
        conversion_gain_db(t, v_if, v_rf, 100e6, 1.025e9, 2e-9, 20e-9)


def test_garbled_frequency_not_on_a_bin():
    # 20 ns is 2 periods of 100 MHz, but with a 0.3 ns step the window is 67 steps
    # (20.1 ns), which puts 100 MHz at bin 2.01.
    t = grid(0.3e-9, 120)
    y = sines(t, (0.04, 100e6, 0.3))
    with pytest.raises(MeasureError, match="not on an FFT bin"):
        tone(t, y, 100e6, 1.5e-9, 20e-9)


def test_garbled_too_few_points_per_period():
    # 0.2 ns step: 5 points per period of 1 GHz, fewer than 8.
    t = grid(0.2e-9, 150)
    with pytest.raises(MeasureError, match="points per period"):
        conversion_gain_db(t, sines(t, (0.04, 100e6, 0)), sines(t, (0.01, 1e9, 0)),
                           100e6, 1e9, 5e-9, 20e-9)


def test_garbled_no_tone_pure_noise():
    # Pure noise on the IF (seeded): no bin is 20 dB above the median.
    t, _, v_rf = cg_wave()
    noise = np.random.default_rng(2024).normal(0.0, 1e-3, t.size)
    with pytest.raises(MeasureError, match="no IF tone"):
        conversion_gain_db(t, noise, v_rf, 100e6, 1e9, 5e-9, 20e-9)
    # A clean IF over pure noise on the RF side: no number either.
    noise_rf = np.random.default_rng(2025).normal(0.0, 1e-3, t.size)
    with pytest.raises(MeasureError, match="no RF tone"):
        conversion_gain_db(t, sines(t, (0.04, 100e6, 0.3)), noise_rf, 100e6, 1e9, 5e-9, 20e-9)
    # Noise on both: also no number.
    with pytest.raises(MeasureError, match="no (IF|RF) tone"):
        conversion_gain_db(t, noise, noise_rf, 100e6, 1e9, 5e-9, 20e-9)
    with pytest.raises(MeasureError, match="not measured"):
        two_tone_iip3(grid(0.25e-9, 440), np.random.default_rng(2026).normal(0, 1e-3, 441),
                      1000e6, 1010e6, 900e6, -30.0, 10e-9, 100e-9)


def test_garbled_no_tone_all_zeros():
    t, v_if, v_rf = cg_wave()
    zeros = np.zeros_like(t)
    with pytest.raises(MeasureError, match="no RF tone"):
        conversion_gain_db(t, v_if, zeros, 100e6, 1e9, 5e-9, 20e-9)
    with pytest.raises(MeasureError, match="no IF tone"):
        conversion_gain_db(t, zeros, v_rf, 100e6, 1e9, 5e-9, 20e-9)
    with pytest.raises(MeasureError, match="no RF tone"):
        conversion_gain_db(t, zeros, zeros, 100e6, 1e9, 5e-9, 20e-9)
    tt = grid(0.25e-9, 440)
    with pytest.raises(MeasureError, match="not measured"):
        two_tone_iip3(tt, np.zeros_like(tt), 1000e6, 1010e6, 900e6, -30.0, 10e-9, 100e-9)


def test_garbled_rf_below_floor():
    t, v_if, _ = cg_wave()
    with pytest.raises(MeasureError, match="no RF tone"):
        conversion_gain_db(t, v_if, sines(t, (5e-10, 1e9, 0.0), dc=0.5),
                           100e6, 1e9, 5e-9, 20e-9)


def test_garbled_arrays_of_unequal_length():
    t, v_if, v_rf = cg_wave()
    with pytest.raises(MeasureError, match="not the same record"):
        conversion_gain_db(t, v_if[:-1], v_rf, 100e6, 1e9, 5e-9, 20e-9)


# ------------------------------------------------------------------ offset and drift (lo_only)

def lo_only_wave(t, offset=1.5e-3, slope=0.0):
    """lo_only's output: a DC offset, a ramp (a start-up step not settled yet), the LO and its harmonic."""
    return sines(t, (0.2, 900e6, 0.4), (0.02, 1800e6, 1.1), dc=offset) + slope * t


def lo_only_grid(t_keep=910e-9, t_stop=940e-9, dt=5e-12):
    """The times that lo_only writes, linearized from t_keep to t_stop: ngspice's step is 6.4e-12 long."""
    n = int(round((t_stop - t_keep) / dt))
    return t_keep + np.arange(n + 1) * dt * (1 + 6.4e-12)


def test_last_window_is_the_sample_two_periods_before_the_end():
    t = lo_only_grid()
    t0 = last_window(t, 20e-9)
    assert t0 == t[-4001] and t0 == pytest.approx(920e-9, abs=1e-15)
    # the window then holds exactly the last 4000 steps: the LO tone reads its amplitude
    assert tone(t, lo_only_wave(t), 900e6, t0, 20e-9) == pytest.approx(0.2, rel=1e-9)


def test_mean_and_drift_known_offset_and_ramp():
    t = lo_only_grid()
    t0 = last_window(t, 20e-9)
    offset, drift = mean_and_drift(t, lo_only_wave(t), 100e6, t0, 20e-9)
    assert offset == pytest.approx(1.5e-3, abs=1e-12)       # the LO's whole periods add nothing
    assert abs(drift) < 1e-12
    # a ramp of 2 uV/ns: drift = s*t_window/2 = 20 uV; the mean is the ramp's value at the window's middle
    s = 2e-6 / 1e-9
    w = (t >= t0 - 1e-15) & (t < t0 + 20e-9 - 1e-15)
    offset, drift = mean_and_drift(t, lo_only_wave(t, slope=s), 100e6, t0, 20e-9)
    assert drift == pytest.approx(s * 10e-9, rel=1e-6)
    assert offset == pytest.approx(1.5e-3 + s * np.mean(t[w]), rel=1e-9)


@pytest.mark.parametrize("t_window, match", [
    (30e-9, "halves are not whole periods"),   # three IF periods: a half is 1.5 periods
    (25e-9, "not a whole number"),             # 2.5 IF periods
    (10e-9, "too short"),                      # one period: no drift to read
])
def test_mean_and_drift_garbled_window(t_window, match):
    t = grid(5e-12, 8000)
    with pytest.raises(MeasureError, match=match):
        mean_and_drift(t, lo_only_wave(t), 100e6, 0.0, t_window)


def test_mean_and_drift_garbled_record():
    t = lo_only_grid()
    t0 = last_window(t, 20e-9)
    y = lo_only_wave(t)
    y[-100] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        mean_and_drift(t, y, 100e6, t0, 20e-9)
    t_bad = t.copy()
    t_bad[-2000] += 1e-2 * 5e-12                 # not linearized
    with pytest.raises(MeasureError, match="uneven time step"):
        mean_and_drift(t_bad, lo_only_wave(t_bad), 100e6, t0, 20e-9)


def test_last_window_garbled():
    t = lo_only_grid()
    with pytest.raises(MeasureError, match="too short"):
        last_window(t, 40e-9)                    # the record holds 30 ns
    with pytest.raises(MeasureError, match="not a whole number"):
        last_window(t, 20.0025e-9)               # half a step more
    with pytest.raises(MeasureError, match="two increasing samples"):
        last_window(t[::-1], 20e-9)
    with pytest.raises(MeasureError, match="positive"):
        last_window(t, 0.0)


def write_lo_only(folder, tau, t_keep=910e-9, t_stop=940e-9, offset=1.5e-3, slope=0.0):
    """What benches/lo_only.sp leaves: lo_only.dat (its five columns) and lo_only_tau.txt."""
    t = lo_only_grid(t_keep, t_stop)
    v_if = lo_only_wave(t, offset, slope)
    v_rf = sines(t, (1e-5, 900e6, 0.2))                 # 1e-5 V peak into 50 ohm: -90 dBm
    cols = [t, 0.6 + v_if / 2, 0.6 - v_if / 2, v_rf, 0.8 + 2 * v_if, 0.8 - 2 * v_if]
    names = ["time", "v(ifp)", "v(ifn)", "v(rf)", "v(xdut.ifp_c)", "v(xdut.ifn_c)"]
    np.savetxt(folder / "lo_only.dat", np.column_stack(cols), fmt="%.15e", header=" ".join(names), comments="")
    (folder / "lo_only_tau.txt").write_text(f"tau = {tau:.10e}\n")


def run_lo_only(folder, monkeypatch, capsys):
    from measure import post
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    post.lo_only()
    return {k: float(v) for k, v in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_post_lo_only_known_run(tmp_path, monkeypatch, capsys):
    write_lo_only(tmp_path, 182e-9, slope=2e-6 / 1e-9)
    got = run_lo_only(tmp_path, monkeypatch, capsys)
    assert got["read_taus"] == pytest.approx(920 / 182, rel=1e-6)
    assert got["leak_dbm"] == pytest.approx(-90.0, abs=1e-3)
    assert got["offset_drift_mv"] == pytest.approx(0.02, rel=1e-4)
    assert got["offset_mv"] == pytest.approx(1.5 + 2e-6 / 1e-9 * 930e-9 * 1e3, rel=1e-4)
    assert got["offset_ifc_mv"] == pytest.approx(4 * got["offset_mv"], rel=1e-9)


def test_post_lo_only_garbled(tmp_path, monkeypatch, capsys):
    write_lo_only(tmp_path, 190e-9)                     # the window at 920 ns is 4.8 time constants on
    with pytest.raises(MeasureError, match="not five coupling time constants"):
        run_lo_only(tmp_path, monkeypatch, capsys)
    (tmp_path / "lo_only_tau.txt").unlink()
    with pytest.raises(MeasureError, match="lo_only_tau.txt"):
        run_lo_only(tmp_path, monkeypatch, capsys)


# ------------------------------------------------------------------------------- NF model

def test_nf_ssb_ideal_folding():
    # F_rf = 1, no IF noise: NF = 10*log10(pi^2/4) = 10*log10(2.4674) = 3.9224 dB.
    assert nf_ssb_db(1.0, 0.0, 0.3, 0.0, 4.0, 1e-18) == pytest.approx(3.9224, abs=1e-4)


def test_nf_ssb_sum():
    # F_rf = 1.2, N_if = 4e-18, s_x = 0.5, N_x = 8e-18, CG = 2, S_rs,G = 1e-18:
    #   (pi^2/4)*1.2 = 2.96088; (4e-18 + 0.5*8e-18)/(4*1e-18) = 2.0;
    #   NF = 10*log10(4.96088) = 6.9556 dB.
    assert nf_ssb_db(1.2, 4e-18, 0.5, 8e-18, 2.0, 1e-18) == pytest.approx(6.9556, abs=1e-4)


@pytest.mark.parametrize("args, match", [
    ((0.9, 0.0, 0.5, 0.0, 2.0, 1e-18), "F_rf"),
    ((1.2, 0.0, -0.1, 0.0, 2.0, 1e-18), "s_x"),
    ((1.2, 0.0, 1.1, 0.0, 2.0, 1e-18), "s_x"),
    ((1.2, 0.0, 0.5, 0.0, 0.0, 1e-18), "cg"),
    ((1.2, 0.0, 0.5, 0.0, -2.0, 1e-18), "cg"),
    ((1.2, 0.0, 0.5, 0.0, 2.0, 0.0), "S_rs,G"),
    ((1.2, 0.0, 0.5, 0.0, 2.0, -1e-18), "S_rs,G"),
    ((1.2, -1e-18, 0.5, 0.0, 2.0, 1e-18), "noise densities"),
    ((float("nan"), 0.0, 0.5, 0.0, 2.0, 1e-18), "not finite"),
    ((1.2, float("inf"), 0.5, 0.0, 2.0, 1e-18), "not finite"),
    ((1.2, 0.0, 0.5, 0.0, 2.0, float("nan")), "not finite"),
])
def test_nf_ssb_bad_inputs(args, match):
    with pytest.raises(MeasureError, match=match):
        nf_ssb_db(*args)
