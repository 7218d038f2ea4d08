"""Figures of the sweep benches."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from measure import measure  # noqa: E402

SETTLE = 60e-9          # the benches' settling, as measure/post.py
STEP = 5e-12            # the decks' .tran step and linearize grid
LEAST_WINDOW = 20e-9    # two IF periods at 100 MHz, as mix
TONE_STEP = 10e6        # the two-tone spectrum's grid: the tone spacing
TONE_TOP = 300e6        # ... up to 300 MHz
ALO_0DBM = 0.6325       # the fixture's LO drive: 0 dBm per side into 50 ohm


def fft_window(freqs, step=STEP, least=LEAST_WINDOW, periods=2):
    """The shortest window >= least holding >= periods periods of the lowest frequency, and a whole
    number of periods of every frequency (Hz, whole numbers) and of the step: a multiple of 1/gcd."""
    hz = [int(round(f)) for f in freqs] + [int(round(1 / step))]
    if any(h <= 0 for h in hz):
        raise measure.MeasureError(f"frequencies must be positive whole hertz: {freqs}")
    base = 1.0 / math.gcd(*hz)
    need = max(least, periods / min(freqs))
    return base * math.ceil(need / base - 1e-9)


def say(name, value):
    if not math.isfinite(value):
        raise measure.MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def run_dir():
    return os.environ.get("SIGNOFF_DIR", ".")


def params(bench, names):
    """The deck's own parameters as it ran, from the 'name = value' lines it printed into BENCH_params.txt."""
    path = os.path.join(run_dir(), f"{bench}_params.txt")
    if not os.path.isfile(path):
        raise measure.MeasureError(f"{path}: the deck wrote no parameters")
    found = {}
    for line in open(path, encoding="ascii", errors="replace"):
        if " = " in line:
            key, value = line.split(" = ", 1)
            try:
                found[key.strip()] = float(value)
            except ValueError:
                raise measure.MeasureError(f"{path}: unparsed line {line.strip()!r}") from None
    missing = [n for n in names if n not in found]
    if missing:
        raise measure.MeasureError(f"{path}: no {', '.join(missing)}")
    return found


def sw_mix():
    """Gain at the run's IF: the IF, RF power and LO drive as set by --at."""
    p = params("sw_mix", ["p_prf", "p_fif", "p_frf", "p_flo", "p_alo", "p_twin"])
    f_if, f_rf, f_lo, twin = p["p_fif"], p["p_frf"], p["p_flo"], p["p_twin"]
    if not math.isclose(f_rf, f_lo + f_if, rel_tol=1e-9):
        raise measure.MeasureError(f"RF {f_rf:.9g} Hz is not LO + IF ({f_lo:.9g} + {f_if:.9g} Hz)")
    d = measure.read_wrdata(os.path.join(run_dir(), "sw_mix.dat"),
                            ["v(ifp)", "v(ifn)", "v(xdut.ifp_c)", "v(xdut.ifn_c)", "v(xdut.xcore.g)"])
    t = d["time"]
    v_if = d["v(ifp)"] - d["v(ifn)"]
    g = d["v(xdut.xcore.g)"]
    say("f_if_mhz", f_if / 1e6)
    say("prf_dbm", p["p_prf"])
    say("plo_dbm", round(20 * math.log10(p["p_alo"] / ALO_0DBM), 4))
    say("cg_db", measure.conversion_gain_db(t, v_if, g, f_if, f_rf, SETTLE, twin))
    say("cg_ifc_db", measure.conversion_gain_db(t, d["v(xdut.ifp_c)"] - d["v(xdut.ifn_c)"], g, f_if, f_rf, SETTLE, twin))
    say("a_if_mv", 1e3 * measure.tone(t, v_if, f_if, SETTLE, twin))
    say("a_g_mv", 1e3 * measure.tone(t, g, f_rf, SETTLE, twin))


def _two_tone(p, d):
    t = d["time"]
    v_if = d["v(ifp)"] - d["v(ifn)"]
    got = measure.two_tone_iip3(t, v_if, p["p_f1"], p["p_f2"], p["p_flo"], p["p_prf"], SETTLE, p["p_twin"])
    say("plo_dbm", round(20 * math.log10(p["p_alo"] / ALO_0DBM), 4))
    for name in ("iip3_dbm", "iip3_low_dbm", "iip3_high_dbm"):
        say(name, got[name])
    for name in ("a_fund_low", "a_fund_high", "a_im3_low", "a_im3_high"):
        say(f"{name}_mv", 1e3 * got[name])
    return t, v_if


def _iip3_inputs():
    p = params("sw_iip3", ["p_prf", "p_f1", "p_f2", "p_flo", "p_alo", "p_twin"])
    d = measure.read_wrdata(os.path.join(run_dir(), "sw_iip3.dat"), ["v(ifp)", "v(ifn)"])
    return p, d


def sw_iip3():
    """IIP3 at the run's LO drive."""
    _two_tone(*_iip3_inputs())


def sw_tones():
    """The two-tone output spectrum: every 10 MHz from 10 to 300 MHz (the window must hold two periods
    of 10 MHz), the DC mean over the window beside it, and the IIP3 figures of the same run."""
    p, d = _iip3_inputs()
    t, v_if = _two_tone(p, d)
    twin = p["p_twin"]
    w = (t >= SETTLE - 1e-15) & (t < SETTLE + twin - 1e-15)
    say("out_dc_mv", 1e3 * float(np.mean(v_if[w])))
    for k in range(1, int(round(TONE_TOP / TONE_STEP)) + 1):
        f = k * TONE_STEP
        say(f"out_{f / 1e6:03.0f}mhz_mv", 1e3 * measure.tone(t, v_if, f, SETTLE, twin))


BENCHES = {"sw_mix": sw_mix, "sw_iip3": sw_iip3, "sw_tones": sw_tones}

if __name__ == "__main__":
    measure.run_post(BENCHES, sys.argv, "sweep_post.py")
