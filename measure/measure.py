"""Tones by FFT, conversion gain, IIP3 and the noise-folding sum from ngspice's wrdata tables."""

import math
import os
import sys

import numpy as np
from scipy import fft as sfft

__all__ = [
    "MeasureError",
    "read_wrdata",
    "tone",
    "conversion_gain_db",
    "iip3_dbm",
    "two_tone_iip3",
    "nf_ssb_db",
    "last_window",
    "mean_and_drift",
]

REL_TOL = 1e-6            # whole periods, exact bins, uniform step: relative tolerance
MIN_POINTS_PER_PERIOD = 8  # of the highest frequency asked
MIN_PERIODS = 2            # of the lowest frequency asked
TONE_FLOOR_V = 1e-9        # below this a tone is numerical noise, not a signal
CG_TONE_DB = 20.0          # the IF tone must stand this far above the median floor
IM3_TONE_DB = 10.0         # an IM3 product must stand this far above the median floor
FUND_TONE_DB = 20.0        # the two-tone fundamentals, as the CG's IF tone


class MeasureError(ValueError):
    """A waveform or an input that does not support the figure asked for."""


# --------------------------------------------------------------------------------------------
# wrdata tables
# --------------------------------------------------------------------------------------------

def _is_number(s):
    try:
        float(s)
    except ValueError:
        return False
    return True


def read_wrdata(path, names):
    """Columns of an ngspice wrdata table: {'time': t, name: v(name), ...}.

    The table is what ``wrdata FILE vec1 vec2 ...`` writes with ``set wr_singlescale`` and
    ``set wr_vecnames``: one header line of names, the first column the scale (time), then one
    column per vector, whitespace-separated.  Names match case-insensitively (ngspice writes
    them in lower case) and come back under the spelling asked.  Raises MeasureError for a
    missing file, a name not in the header, rows of unequal length, a non-numeric entry, and
    NaN or inf anywhere in the table.
    """
    if isinstance(names, str):
        names = [names]
    names = list(names)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such wrdata file")
    try:
        with open(path, "r", encoding="ascii", errors="replace") as fh:
            lines = fh.read().splitlines()
    except OSError as exc:
        raise MeasureError(f"{path}: cannot read: {exc}") from exc

    numbered = [(i + 1, ln.split()) for i, ln in enumerate(lines) if ln.strip()]
    if not numbered:
        raise MeasureError(f"{path}: empty file, no header line")
    header_line, header = numbered[0]
    rows = numbered[1:]
    if len(header) < 2:
        raise MeasureError(f"{path}: header '{' '.join(header)}' names no vector beside the scale")
    lower = [h.lower() for h in header]
    for j, h in enumerate(lower[1:], start=1):
        if h in lower[:j]:
            raise MeasureError(
                f"{path}: column name '{header[j]}' appears twice in the header "
                "(written without 'set wr_singlescale'?)")
    if _is_number(header[0]):
        raise MeasureError(f"{path}: first line is numbers, not names "
                           "(written without 'set wr_vecnames'?)")

    index = {}
    for name in names:
        key = name.lower()
        if key == "time":
            continue
        if key not in lower[1:]:
            raise MeasureError(
                f"{path}: no column '{name}' in the header (columns: {' '.join(header)})")
        index[name] = lower.index(key)

    if not rows:
        raise MeasureError(f"{path}: header only, no data rows")
    ncol = len(header)
    for lineno, tok in rows:
        if len(tok) != ncol:
            raise MeasureError(
                f"{path}: line {lineno} has {len(tok)} entries, the header {ncol} "
                "(rows of unequal length)")
    try:
        data = np.array([tok for _, tok in rows], dtype=float)
    except ValueError:
        for lineno, tok in rows:
            for j, s in enumerate(tok):
                try:
                    float(s)
                except ValueError:
                    raise MeasureError(
                        f"{path}: line {lineno}, column '{header[j]}': "
                        f"'{s}' is not a number") from None
        raise  # not reached: numpy refused an entry that float() accepts
    bad = ~np.isfinite(data)
    if bad.any():
        r, j = np.argwhere(bad)[0]
        raise MeasureError(
            f"{path}: line {rows[r][0]}, column '{header[j]}': {rows[r][1][j]} "
            "(NaN or inf in the table)")

    out = {"time": data[:, 0].copy()}
    for name, j in index.items():
        out[name] = data[:, j].copy()
    return out


# --------------------------------------------------------------------------------------------
# Window and spectrum
# --------------------------------------------------------------------------------------------

def _whole(x, what):
    """round(x) when x is an integer within REL_TOL relative, else MeasureError(what)."""
    k = round(x)
    if k < 1 or abs(x - k) > REL_TOL * k:
        raise MeasureError(what.format(x=x))
    return int(k)


def _window(t, signals, freqs, t_start, t_window):
    """The samples of [t_start, t_start+t_window) and the FFT bin of every frequency asked.

    Returns (i0, n, dt, bins).  The window holds n uniform steps dt, n*dt = t_window; each
    frequency f sits on the exact bin k = f*n*dt.  MeasureError for every condition that
    makes A(f) = 2*|Y[k]|/n untrue.
    """
    t = np.asarray(t, dtype=float)
    if t.ndim != 1:
        raise MeasureError("time must be a one-dimensional array")
    for name, y in signals.items():
        if np.shape(y) != t.shape:
            raise MeasureError(
                f"{name} has {np.size(y)} samples, time {t.size}: not the same record")
    freqs = [float(f) for f in freqs]
    for x, what in [(t_start, "t_start"), (t_window, "t_window")] + \
            [(f, "frequency") for f in freqs]:
        if not np.isfinite(x):
            raise MeasureError(f"{what} = {x} is not finite")
    if any(f <= 0 for f in freqs):
        raise MeasureError(f"frequencies must be positive: {freqs}")
    if t_window <= 0:
        raise MeasureError(f"t_window = {t_window} must be positive")
    if t.size < 2:
        raise MeasureError(f"too short: {t.size} time points")
    if not np.all(np.isfinite(t)):
        raise MeasureError(f"NaN or inf in time at index {int(np.argmin(np.isfinite(t)))}")
    steps = np.diff(t)
    if not np.all(steps > 0):
        raise MeasureError(f"time not strictly increasing at index {int(np.argmin(steps > 0))}")

    f_lo, f_hi = min(freqs), max(freqs)
    if f_lo * t_window < MIN_PERIODS * (1 - REL_TOL):
        raise MeasureError(
            f"too short: the window of {t_window:.6g} s holds {f_lo * t_window:.4g} periods of "
            f"{f_lo:.6g} Hz, fewer than {MIN_PERIODS}")
    for f in freqs:
        _whole(f * t_window,
               f"window of {t_window:.9g} s holds {{x:.9g}} periods of {f:.9g} Hz, "
               "not a whole number")

    inside = steps[(t[:-1] >= t_start) & (t[1:] <= t_start + t_window)]
    dt0 = float(np.median(inside if inside.size else steps))
    tol = REL_TOL * dt0
    if t_start < t[0] - tol or t_start + t_window > t[-1] + tol:
        raise MeasureError(
            f"too short: window [{t_start:.9g}, {t_start + t_window:.9g}] s is not inside the "
            f"data [{t[0]:.9g}, {t[-1]:.9g}] s")
    i0 = int(np.searchsorted(t, t_start - tol))
    n = int(round(t_window / dt0))
    if n < MIN_POINTS_PER_PERIOD:
        raise MeasureError(
            f"too short: the window of {t_window:.6g} s holds {t_window / dt0:.3g} steps of "
            f"{dt0:.6g} s")
    if i0 + n > t.size - 1:
        raise MeasureError(
            f"too short: the window needs samples {i0}..{i0 + n}, the data ends at {t.size - 1}")
    seg = t[i0:i0 + n + 1]
    dt = (seg[-1] - seg[0]) / n
    dev = float(np.max(np.abs(np.diff(seg) - dt)))
    if dev > REL_TOL * dt:
        k = int(np.argmax(np.abs(np.diff(seg) - dt)))
        raise MeasureError(
            f"uneven time step in the window: step at t = {seg[k]:.12g} s deviates by "
            f"{dev / dt:.3g} of dt = {dt:.6g} s (limit {REL_TOL:g}); linearize before wrdata, "
            "and write enough digits (set numdgt=15)")
    if 1.0 / (f_hi * dt) < MIN_POINTS_PER_PERIOD * (1 - REL_TOL):
        raise MeasureError(
            f"step dt = {dt:.6g} s gives {1.0 / (f_hi * dt):.3g} points per period of "
            f"{f_hi:.6g} Hz, fewer than {MIN_POINTS_PER_PERIOD}")
    bins = [_whole(f * n * dt,
                   f"{f:.9g} Hz is not on an FFT bin: the window's {n} samples of "
                   f"{dt:.6g} s put it at bin {{x:.9g}} (t_window not a whole number of steps?)")
            for f in freqs]
    for name, y in signals.items():
        ys = np.asarray(y, dtype=float)[i0:i0 + n]
        if not np.all(np.isfinite(ys)):
            raise MeasureError(f"NaN or inf in {name} inside the window")
    return i0, n, dt, bins


def _amplitudes(y, i0, n):
    """Peak amplitude of every bin 1..n//2 of y[i0:i0+n]: A[k] = 2*|Y[k]|/n (index 0: DC)."""
    seg = np.asarray(y, dtype=float)[i0:i0 + n]
    a = 2.0 * np.abs(sfft.rfft(seg)) / n
    a[0] *= 0.5
    if n % 2 == 0:
        a[-1] *= 0.5
    return a


def _floor(a, skip):
    """Median amplitude of the AC bins of the spectrum a, the bins in skip left out."""
    keep = np.ones(a.size, dtype=bool)
    keep[0] = False
    keep[list(skip)] = False
    if not keep.any():
        raise MeasureError("no bins beside the tones to estimate the floor from")
    return float(np.median(a[keep]))


def _stands(amp, floor, margin_db):
    """amp > TONE_FLOOR_V and amp at least margin_db above the floor."""
    return amp > TONE_FLOOR_V and amp >= floor * 10.0 ** (margin_db / 20.0)


# --------------------------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------------------------

def tone(t, y, freq, t_start, t_window):
    """Peak amplitude of the sinusoid at freq in y: A = 2*|Y[k]|/N, k = freq*N*dt.

    Y is the FFT of the N samples of [t_start, t_start+t_window), a window that lies inside
    the data, holds a whole number (>= 2) of periods of freq and a whole number of uniform
    steps dt (1e-6 relative), with at least 8 points per period.  A DC offset and other tones
    on whole periods do not leak into bin k.  MeasureError otherwise.
    """
    i0, n, _, (k,) = _window(t, {"y": y}, [freq], t_start, t_window)
    return float(_amplitudes(y, i0, n)[k])


def last_window(t, t_window):
    """t_start of the last t_window of a record of uniform steps: the sample t_window before its last.

    A sample of the record itself, so that a window that ends with the record finds its start exactly.
    MeasureError when the record is shorter than t_window or its last step does not divide t_window.
    """
    t = np.asarray(t, dtype=float)
    if not np.isfinite(t_window) or t_window <= 0:
        raise MeasureError(f"t_window = {t_window} must be positive")
    if t.ndim != 1 or t.size < 2 or not np.all(np.isfinite(t[-2:])) or not t[-1] > t[-2]:
        raise MeasureError("time must end in two increasing samples")
    n = _whole(t_window / (t[-1] - t[-2]),
               f"the last step {t[-1] - t[-2]:.6g} s goes {{x:.9g}} times into t_window = {t_window:.6g} s, "
               "not a whole number")
    if n > t.size - 1:
        raise MeasureError(f"too short: {t.size} samples, the window of {t_window:.6g} s needs {n + 1}")
    return float(t[-1 - n])


def mean_and_drift(t, y, freq, t_start, t_window):
    """(DC, drift) of y over [t_start, t_start+t_window): its mean, and the mean of the window's
    second half less that of its first.

    The window holds an even number (>= 2) of whole periods of freq, so that each half holds whole
    periods, on uniform steps (as tone()); a tone at freq or its multiples then adds nothing to either
    mean, and a ramp of slope s gives drift = s*t_window/2.  MeasureError otherwise.
    """
    i0, n, _, _ = _window(t, {"y": y}, [freq], t_start, t_window)
    periods = _whole(freq * t_window, "")
    if periods % 2 or n % 2:
        raise MeasureError(
            f"the window holds {periods} periods of {freq:.6g} Hz in {n} steps: its halves are not "
            "whole periods (an even number of both is needed)")
    seg = np.asarray(y, dtype=float)[i0:i0 + n]
    return float(np.mean(seg)), float(np.mean(seg[n // 2:]) - np.mean(seg[:n // 2]))


def conversion_gain_db(t, v_if, v_rf, f_if, f_rf, t_start, t_window):
    """CG = 20*log10(A(v_if, f_if) / A(v_rf, f_rf)) over one window, in dB.

    v_if is one array (for a differential IF the caller passes v(IFP) - v(IFN)).  No number
    from noise: MeasureError when the RF tone or the IF tone is below 1e-9 V or less than
    20 dB above the median of the other bins of its own spectrum.
    """
    i0, n, _, (k_if, k_rf) = _window(
        t, {"v_if": v_if, "v_rf": v_rf}, [f_if, f_rf], t_start, t_window)
    a_if = _amplitudes(v_if, i0, n)
    a_rf = _amplitudes(v_rf, i0, n)
    floor_rf = _floor(a_rf, [k_rf])
    if not _stands(a_rf[k_rf], floor_rf, CG_TONE_DB):
        raise MeasureError(
            f"no RF tone: {a_rf[k_rf]:.3g} V at {f_rf:.6g} Hz against a median floor of "
            f"{floor_rf:.3g} V (needs {CG_TONE_DB:g} dB above, and > {TONE_FLOOR_V:g} V)")
    floor = _floor(a_if, [k_if])
    if not _stands(a_if[k_if], floor, CG_TONE_DB):
        raise MeasureError(
            f"no IF tone: {a_if[k_if]:.3g} V at {f_if:.6g} Hz against a median floor of "
            f"{floor:.3g} V (needs {CG_TONE_DB:g} dB above, and > {TONE_FLOOR_V:g} V)")
    return float(20.0 * math.log10(a_if[k_if] / a_rf[k_rf]))


def iip3_dbm(p_in_dbm, a_fund, a_im3):
    """IIP3 = P_in + (P_fund - P_IM3)/2, P_fund - P_IM3 = 20*log10(a_fund/a_im3), in dBm.

    p_in_dbm is the available power of one input tone; a_fund and a_im3 are the output
    amplitudes of a fundamental and its neighbouring IM3 product, in any one unit.
    """
    for x, what in [(p_in_dbm, "p_in_dbm"), (a_fund, "a_fund"), (a_im3, "a_im3")]:
        if not np.isfinite(x):
            raise MeasureError(f"{what} = {x} is not finite")
    if not (a_fund > 0 and a_im3 > 0):
        raise MeasureError(f"amplitudes must be positive: a_fund = {a_fund}, a_im3 = {a_im3}")
    return float(p_in_dbm + 0.5 * 20.0 * math.log10(a_fund / a_im3))


def two_tone_iip3(t, v_if, f_rf1, f_rf2, f_lo, p_in_dbm, t_start, t_window):
    """IIP3 from two RF tones, read at the IF, either tone order.

    The fundamentals sit at f_1 = min|f_rf - f_lo| and f_2 = max|f_rf - f_lo|, the IM3
    products at 2*f_1 - f_2 and 2*f_2 - f_1:
        iip3_low_dbm  = P_in + 10*log10(A(f_1) / A(2*f_1 - f_2))
        iip3_high_dbm = P_in + 10*log10(A(f_2) / A(2*f_2 - f_1))
        iip3_dbm      = min(iip3_low_dbm, iip3_high_dbm)            (the worst side)
    The window must hold whole periods of the spacing f_2 - f_1.  No number from noise:
    MeasureError when a fundamental is not 20 dB, or an IM3 product not 10 dB, above the
    median floor of the spectrum (or is below 1e-9 V), or when the tones are equal.
    Returns the three IIP3 and a_fund_low, a_fund_high, a_im3_low, a_im3_high (V), the IF
    frequencies f_fund_low, f_fund_high, f_im3_low, f_im3_high (Hz) and floor_v (V).
    """
    for x, what in [(f_rf1, "f_rf1"), (f_rf2, "f_rf2"), (f_lo, "f_lo"), (p_in_dbm, "p_in_dbm")]:
        if not np.isfinite(x):
            raise MeasureError(f"{what} = {x} is not finite")
    if f_rf1 == f_rf2:
        raise MeasureError(f"the two tones are equal ({f_rf1:.9g} Hz): no IM3 to read")
    f_1, f_2 = sorted([abs(f_rf1 - f_lo), abs(f_rf2 - f_lo)])
    spacing = f_2 - f_1
    if not spacing > 0:
        raise MeasureError(
            f"tones {f_rf1:.9g} and {f_rf2:.9g} Hz fall on the same IF around f_lo = {f_lo:.9g} Hz")
    f_im_lo, f_im_hi = 2 * f_1 - f_2, 2 * f_2 - f_1
    if not f_im_lo > 0:
        raise MeasureError(f"the lower IM3 product 2*{f_1:.6g} - {f_2:.6g} Hz is not above DC")
    if not np.isfinite(t_window):
        raise MeasureError(f"t_window = {t_window} is not finite")
    _whole(spacing * t_window,
           f"window of {t_window:.9g} s holds {{x:.9g}} periods of the tone spacing "
           f"{spacing:.9g} Hz, not a whole number")
    freqs = [f_1, f_2, f_im_lo, f_im_hi]
    i0, n, _, bins = _window(t, {"v_if": v_if}, freqs, t_start, t_window)
    a = _amplitudes(v_if, i0, n)
    a_1, a_2, a_i1, a_i2 = (float(a[k]) for k in bins)
    floor = _floor(a, bins)
    for amp, f, margin, what in [(a_1, f_1, FUND_TONE_DB, "fundamental"),
                                 (a_2, f_2, FUND_TONE_DB, "fundamental"),
                                 (a_i1, f_im_lo, IM3_TONE_DB, "IM3 product"),
                                 (a_i2, f_im_hi, IM3_TONE_DB, "IM3 product")]:
        if not _stands(amp, floor, margin):
            raise MeasureError(
                f"{what} at {f:.6g} Hz not measured: {amp:.3g} V against a median floor of "
                f"{floor:.3g} V (needs {margin:g} dB above, and > {TONE_FLOOR_V:g} V)")
    low = iip3_dbm(p_in_dbm, a_1, a_i1)
    high = iip3_dbm(p_in_dbm, a_2, a_i2)
    return {
        "iip3_low_dbm": low,
        "iip3_high_dbm": high,
        "iip3_dbm": min(low, high),
        "a_fund_low": a_1,
        "a_fund_high": a_2,
        "a_im3_low": a_i1,
        "a_im3_high": a_i2,
        "f_fund_low": f_1,
        "f_fund_high": f_2,
        "f_im3_low": f_im_lo,
        "f_im3_high": f_im_hi,
        "floor_v": floor,
    }


def nf_ssb_db(f_rf, n_if, s_x, n_x, cg, s_rs_g):
    """NF_SSB = 10*log10[(pi^2/4)*F_rf + (N_if + s_x*N_x)/(CG^2*S_rs,G)], an estimate, in dB.

    F_rf: the RF-side noise factor (ratio >= 1) folded by the ideal switching, pi^2/4;
    N_if, N_x: loads-coupling-followers and switches-LO-chain noise at the IF on the
    differential output (V^2/Hz, >= 0); s_x: the share of the LO period in which both
    switches conduct, in [0, 1]; cg: the linear voltage conversion gain (> 0) from G to the
    differential output; S_rs,G: the source's noise at the gate G (V^2/Hz, > 0).
    """
    args = {"f_rf": f_rf, "n_if": n_if, "s_x": s_x, "n_x": n_x, "cg": cg, "s_rs_g": s_rs_g}
    for what, x in args.items():
        if not np.isfinite(x):
            raise MeasureError(f"{what} = {x} is not finite")
    if f_rf < 1:
        raise MeasureError(f"F_rf = {f_rf} < 1: a noise factor is at least 1")
    if not 0 <= s_x <= 1:
        raise MeasureError(f"s_x = {s_x} is not a share in [0, 1]")
    if n_if < 0 or n_x < 0:
        raise MeasureError(f"noise densities must be >= 0: N_if = {n_if}, N_x = {n_x}")
    if cg <= 0:
        raise MeasureError(f"cg = {cg} must be a positive linear gain")
    if s_rs_g <= 0:
        raise MeasureError(f"S_rs,G = {s_rs_g} must be positive")
    f = (math.pi ** 2 / 4) * f_rf + (n_if + s_x * n_x) / (cg ** 2 * s_rs_g)
    return 10.0 * math.log10(f)


def run_post(benches, argv, prog):
    """The command line of a post script: run the one bench named in argv; a MeasureError exits 1 with no figure."""
    if len(argv) != 2 or argv[1] not in benches:
        sys.exit(f"usage: {prog} {{{'|'.join(benches)}}}")
    try:
        benches[argv[1]]()
    except MeasureError as error:
        sys.exit(f"Error: {argv[1]}: {error}")
