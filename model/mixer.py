"""The BOUMIX mixer model: gain, noise, IIP3, offset, leakage and the P1dB sweep from block runs at one corner."""

import argparse
import math
import os
import sys

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

__all__ = [
    "ModelInputError", "Params", "Table", "REQUIRED",
    "load_params", "load_transfer", "load_switch", "load_follower", "check_hold",
    "conversion_gain", "tail_efficiency", "transfer_poly", "describing_function", "iip3_dbm", "nf_ssb_db",
    "offset_3sigma_mv", "offset_draws_mv", "leakage_draws_dbm", "clip_factor", "p1db_sweep",
    "cg_error_db", "figures", "main",
]

REQUIRED = (
    "vdd_v", "temp_c", "frf_hz", "flo_hz", "fif_hz", "rs_ohm",
    "id_ma", "gm_ms", "gc_ms", "gm_lo_ms", "eta_sw",
    "rl_ohm", "zdiff_if_ohm", "zdiff_dc_ohm",
    "a_out", "vg_over_voc", "v_ifc_dc_v", "v_lo_ifc_v",
    "gamma",
    "avt_mv_um", "w_sf_um", "l_sf_um", "w_sk_um", "l_sk_um", "gm_sk_over_gm_sf", "w_sw_um", "l_sw_um",
    "a_lo_gate_v", "leak0_re_v", "leak0_im_v", "kvt_re", "kvt_im",
    "gm_rf_ms", "gs_tail_ms", "c_tail_ff", "c_ds_off_ff", "i_bl_ma", "z_rf_ifc_ohm",
)
POSITIVE = (
    "vdd_v", "frf_hz", "flo_hz", "fif_hz", "rs_ohm", "id_ma", "gm_ms", "gc_ms", "gm_lo_ms", "eta_sw",
    "rl_ohm", "zdiff_if_ohm", "zdiff_dc_ohm", "a_out", "vg_over_voc", "v_ifc_dc_v", "gamma",
    "avt_mv_um", "w_sf_um", "l_sf_um", "w_sk_um", "l_sk_um", "w_sw_um", "l_sw_um",
    "gm_rf_ms", "gs_tail_ms",
)
NON_NEGATIVE = ("v_lo_ifc_v", "gm_sk_over_gm_sf", "a_lo_gate_v", "c_tail_ff", "c_ds_off_ff", "i_bl_ma",
                "z_rf_ifc_ohm")

R_PORT = 50.0                # ohm: the RF port that the LO leaks into
FIT_HALF_WIDTH_V = 0.05      # the polynomial fit's window about v = 0
FIT_DEGREE = 5
TRANSFER_MIN_ROWS = 5
TRANSFER_SPAN_V = 0.3        # transfer.csv must reach at least -0.3 and +0.3 V
SWITCH_MIN_ROWS = 2
I_RATIO_MAX = 1.5            # above this the switch column is not a ratio to the saturated current
HOLD_TOL = 0.02              # transfer.csv against params.csv's id_ma and gm_ms at v = 0
ETA_TOL = 0.01               # params.csv's eta_sw against gc/((2/pi)*gm_lo)
FIF_TOL = 1e-6               # fif against |frf - flo|, relative
N_THETA_DF = 1024            # samples of the period, describing function (exact for cos^k, k < 1024)
N_THETA_CLIP = 4096          # midpoints of [0, pi], clipping factor (1 to rounding where c = 1)
PIN_START_DBM, PIN_STOP_DBM, PIN_STEP_DB = -30.0, -10.0, 0.5
OFFSET_SEED, LEAK_SEED = 20261, 20262
N_DRAWS = 1000


class ModelInputError(ValueError):
    """A parameter file or table that the model cannot use, or an input outside its range."""


class Params(dict):
    """{name: float} of one params.csv, with its path and units kept for messages."""

    def __init__(self, values, path="params", units=None):
        super().__init__(values)
        self.path = path
        self.units = dict(units or {})


class Table:
    """One two-column table: x strictly increasing, y, the file's path and column names."""

    def __init__(self, x, y, path="table", names=("x", "y")):
        self.x = np.asarray(x, dtype=float)
        self.y = np.asarray(y, dtype=float)
        self.path = path
        self.names = tuple(names)
        if self.x.ndim != 1 or self.x.shape != self.y.shape or self.x.size < 2:
            raise ModelInputError(f"{path}: a table needs two columns of equal length, at least 2 rows")
        if not (np.all(np.isfinite(self.x)) and np.all(np.isfinite(self.y))):
            raise ModelInputError(f"{path}: NaN or inf in the table")
        steps = np.diff(self.x)
        if not np.all(steps > 0):
            i = int(np.argmin(steps > 0))
            raise ModelInputError(
                f"{path}: {names[0]} not strictly increasing at row {i + 2} "
                f"({self.x[i]:.6g} then {self.x[i + 1]:.6g})")


# --------------------------------------------------------------------------------------------
# Files
# --------------------------------------------------------------------------------------------

def _rows(path, header, ncol):
    """[(line number, fields)] of a '#'-commented CSV whose first other line is exactly header.
    Blank lines carry nothing and are passed over like comments."""
    if not os.path.isfile(path):
        raise ModelInputError(f"{path}: no such file")
    try:
        with open(path, encoding="utf-8") as fh:
            lines = fh.read().splitlines()
    except (OSError, UnicodeDecodeError) as exc:
        raise ModelInputError(f"{path}: cannot read: {exc}") from exc
    body = [(i + 1, ln.strip()) for i, ln in enumerate(lines)
            if ln.strip() and not ln.lstrip().startswith("#")]
    if not body:
        raise ModelInputError(
            f"{path}: empty file ({len(lines)} lines, comments or blank), no header line '{header}'")
    lineno, first = body[0]
    if first != header:
        raise ModelInputError(f"{path}: line {lineno}: header is '{first}', expected '{header}'")
    if len(body) == 1:
        raise ModelInputError(f"{path}: line {lineno}: header only, no data rows")
    out = []
    for lineno, text in body[1:]:
        fields = [f.strip() for f in text.split(",")]
        if len(fields) != ncol:
            raise ModelInputError(
                f"{path}: line {lineno}: {len(fields)} fields, the header '{header}' has {ncol} "
                f"(a row cut short or a column missing): {text!r}")
        out.append((lineno, fields))
    return out


def _number(path, lineno, column, text):
    try:
        x = float(text)
    except ValueError:
        raise ModelInputError(f"{path}: line {lineno}, column '{column}': '{text}' is not a number") from None
    if not math.isfinite(x):
        raise ModelInputError(f"{path}: line {lineno}, column '{column}': {text} is not finite")
    return x


def load_params(path):
    """params.csv as Params; refuses a missing file, a wrong header or field count, a non-numeric or
    non-finite value, a duplicate name, a missing required name, a value of the wrong sign."""
    values, units, where = {}, {}, {}
    for lineno, (name, value, unit) in _rows(path, "name,value,unit", 3):
        if not name:
            raise ModelInputError(f"{path}: line {lineno}: empty parameter name")
        if name in values:
            raise ModelInputError(f"{path}: line {lineno}: duplicate parameter '{name}' (first on line {where[name]})")
        values[name] = _number(path, lineno, "value", value)
        units[name] = unit
        where[name] = lineno
    missing = [n for n in REQUIRED if n not in values]
    if missing:
        raise ModelInputError(f"{path}: missing required parameters: {', '.join(missing)}")
    for n in POSITIVE:
        if not values[n] > 0:
            raise ModelInputError(f"{path}: line {where[n]}: {n} = {values[n]:g} must be positive")
    for n in NON_NEGATIVE:
        if values[n] < 0:
            raise ModelInputError(f"{path}: line {where[n]}: {n} = {values[n]:g} must not be negative")
    f_if = abs(values["frf_hz"] - values["flo_hz"])
    if abs(values["fif_hz"] - f_if) > FIF_TOL * values["fif_hz"]:
        raise ModelInputError(f"{path}: fif_hz = {values['fif_hz']:.9g} is not |frf_hz - flo_hz| = {f_if:.9g}")
    eta = values["gc_ms"] / ((2 / math.pi) * values["gm_lo_ms"])
    if abs(values["eta_sw"] / eta - 1) > ETA_TOL:
        raise ModelInputError(
            f"{path}: eta_sw = {values['eta_sw']:.6g} is not gc_ms/((2/pi)*gm_lo_ms) = {eta:.6g} "
            f"(within {ETA_TOL:.0%}): gc_ms, gm_lo_ms and eta_sw are not of one measurement")
    return Params(values, path, units)


def _table(path, header, min_rows):
    names = tuple(header.split(","))
    rows = _rows(path, header, 2)
    if len(rows) < min_rows:
        raise ModelInputError(f"{path}: {len(rows)} data rows, at least {min_rows} needed")
    x = [_number(path, n, names[0], f[0]) for n, f in rows]
    y = [_number(path, n, names[1], f[1]) for n, f in rows]
    for k in range(1, len(x)):
        if not x[k] > x[k - 1]:
            raise ModelInputError(
                f"{path}: line {rows[k][0]}: {names[0]} = {x[k]:g} after {x[k - 1]:g}, not strictly increasing")
    return Table(x, y, path, names)


def load_transfer(path):
    """transfer.csv (vg_v, id_ma): at least 5 rows, vg_v strictly increasing over at least +-0.3 V."""
    t = _table(path, "vg_v,id_ma", TRANSFER_MIN_ROWS)
    if t.x[0] > -TRANSFER_SPAN_V or t.x[-1] < TRANSFER_SPAN_V:
        raise ModelInputError(
            f"{path}: vg_v covers {t.x[0]:g} to {t.x[-1]:g} V, not at least "
            f"-{TRANSFER_SPAN_V:g} to +{TRANSFER_SPAN_V:g} V")
    return t


def load_switch(path):
    """switch.csv (vd_v, i_ratio): vd_v strictly increasing, i_ratio a ratio in 0..I_RATIO_MAX."""
    t = _table(path, "vd_v,i_ratio", SWITCH_MIN_ROWS)
    if np.any(t.y < 0) or np.any(t.y > I_RATIO_MAX):
        raise ModelInputError(
            f"{path}: i_ratio spans {t.y.min():g} to {t.y.max():g}, not a current ratio in 0..{I_RATIO_MAX:g}")
    return t


def load_follower(path):
    """follower.csv (a_if_v, a_out_ratio): a_if_v strictly increasing from at most 0.01 V, the ratio in
    0..I_RATIO_MAX."""
    t = _table(path, "a_if_v,a_out_ratio", SWITCH_MIN_ROWS)
    if t.x[0] > 0.01:
        raise ModelInputError(f"{path}: a_if_v starts at {t.x[0]:g} V, not at small signal (at most 0.01 V)")
    if np.any(t.y <= 0) or np.any(t.y > I_RATIO_MAX):
        raise ModelInputError(f"{path}: a_out_ratio spans {t.y.min():g} to {t.y.max():g}, not a gain ratio")
    return t


def follower_ratio(follower, a):
    """r(a) from follower.csv, linear between rows; ModelInputError past its last row (no extrapolation)."""
    if follower is None:
        return 1.0
    if a > follower.x[-1]:
        raise ModelInputError(f"{follower.path}: an IF amplitude of {a:.4g} V a side is past the table's "
                              f"{follower.x[-1]:g} V (no extrapolation)")
    return float(np.interp(a, follower.x, follower.y))


def check_hold(p, transfer):
    """The transfer table and params.csv describe one balanced hold: id(0) = id_ma, id'(0) = gm_ms
    within HOLD_TOL, or ModelInputError."""
    c = transfer_poly(transfer)
    for what, table_value, name in (("drain current", c[0], "id_ma"), ("slope", c[1], "gm_ms")):
        if abs(table_value / p[name] - 1) > HOLD_TOL:
            raise ModelInputError(
                f"{transfer.path}: {what} at vg_v = 0 is {table_value:.6g}, {p.path} gives {name} = "
                f"{p[name]:.6g} (beyond {HOLD_TOL:.0%}): not the same hold")


# --------------------------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------------------------

def _db(x):
    return 20.0 * math.log10(x)


def _dbm(p_w):
    return 10.0 * np.log10(np.asarray(p_w) / 1e-3)


def tail_efficiency(p):
    """eta_tail = |g_s - j w C_ds| / |g_s + j w (C_tail + C_ds)| at w = 2 pi f_RF: the share of M_GM's
    RF current that the switches commutate into the right IF node."""
    w = 2 * math.pi * p["frf_hz"]
    g_s = p["gs_tail_ms"] * 1e-3
    c_ds, c_tail = p["c_ds_off_ff"] * 1e-15, p["c_tail_ff"] * 1e-15
    return abs(complex(g_s, -w * c_ds)) / abs(complex(g_s, w * (c_tail + c_ds)))


def gc_rf_ms(p):
    """gc = (2/pi) * gm_rf * eta_sw * eta_tail, mS."""
    eta_sw = p["gc_ms"] / ((2 / math.pi) * p["gm_lo_ms"])
    return (2 / math.pi) * p["gm_rf_ms"] * eta_sw * tail_efficiency(p)


def conversion_gain(p):
    """{'cg_db', 'cg_ifc_db', 'gc_ms', 'factors_db'}: CG at the output and at the IF nodes, gc, and the
    factors in dB, which add up to cg_db: gm_rl ((2/pi)*gm_rf*R_L), eta_sw, eta_tail, h_if, z_dc, a_out."""
    gc = gc_rf_ms(p) * 1e-3
    cg_ifc = gc * p["zdiff_if_ohm"] / 2
    factors = {
        "gm_rl": _db((2 / math.pi) * p["gm_rf_ms"] * 1e-3 * p["rl_ohm"]),
        "eta_sw": _db(p["gc_ms"] / ((2 / math.pi) * p["gm_lo_ms"])),
        "eta_tail": _db(tail_efficiency(p)),
        "h_if": _db(p["zdiff_if_ohm"] / p["zdiff_dc_ohm"]),
        "z_dc": _db(p["zdiff_dc_ohm"] / (2 * p["rl_ohm"])),
        "a_out": _db(p["a_out"]),
    }
    return {"cg_db": _db(cg_ifc * p["a_out"]), "cg_ifc_db": _db(cg_ifc), "gc_ms": 1e3 * gc,
            "factors_db": factors}


def transfer_poly(transfer, half_width=FIT_HALF_WIDTH_V, degree=FIT_DEGREE):
    """c_0..c_degree of id(v) ~ sum c_k v^k, least squares over the rows with |v| <= half_width (mA/V^k)."""
    near = np.abs(transfer.x) <= half_width + 1e-12
    if np.count_nonzero(near) < degree + 1:
        raise ModelInputError(
            f"{transfer.path}: {np.count_nonzero(near)} rows within +-{half_width:g} V, "
            f"a degree-{degree} fit needs {degree + 1}")
    return np.polynomial.polynomial.polyfit(transfer.x[near], transfer.y[near], degree)


def iip3_dbm(transfer, vg_over_voc, rs_ohm):
    """Available IIP3 power at the source, dBm: A = sqrt((4/3)|g1/g3|), V_oc = A/vg_over_voc."""
    c = transfer_poly(transfer)
    g1, g3 = c[1], c[3]
    v = FIT_HALF_WIDTH_V
    if not abs(g3) * v ** 3 > 1e-9 * abs(g1) * v:
        raise ModelInputError(f"{transfer.path}: no third-order term in the fit (g3 = {g3:.3g}): IIP3 is unbounded")
    a = math.sqrt((4 / 3) * abs(g1 / g3))
    v_oc = a / vg_over_voc
    return float(_dbm(v_oc ** 2 / (8 * rs_ohm)))


def _spline(transfer):
    return CubicSpline(transfer.x, transfer.y)


def describing_function(transfer, a, spline=None, floor_ma=None):
    """(I1, I0) in mA of id(A cos theta), or of max(id - floor_ma, 0) when a floor is given (the
    switches' current past the bleeder): the fundamental amplitude and the mean.  ModelInputError
    when A reaches past the table."""
    reach = min(-transfer.x[0], transfer.x[-1])
    if not 0 <= a <= reach:
        raise ModelInputError(
            f"{transfer.path}: amplitude {a:.6g} V at the gate is outside the table's "
            f"{transfer.x[0]:g} to {transfer.x[-1]:g} V (no extrapolation)")
    f = spline or _spline(transfer)
    theta = 2 * np.pi * np.arange(N_THETA_DF) / N_THETA_DF
    i_d = f(a * np.cos(theta))
    if floor_ma is not None:
        i_d = np.maximum(i_d - floor_ma, 0.0)
    return float(2 * np.mean(i_d * np.cos(theta))), float(np.mean(i_d))


def nf_ssb_db(gm_lo_ms, rs_ohm, rl_ohm, gamma):
    """NF estimate, ideal switches (Dutertre 2007): (pi^2/4)[1 + gamma/(gm Rs) + 2/(gm^2 Rs RL)], dB."""
    gm = gm_lo_ms * 1e-3
    f = (math.pi ** 2 / 4) * (1 + gamma / (gm * rs_ohm) + 2 / (gm ** 2 * rs_ohm * rl_ohm))
    return 10.0 * math.log10(f)


def _sigmas_mv(p):
    """(sigma_sf, sigma_sk) in mV, Pelgrom A_VT/sqrt(W*L)."""
    return (p["avt_mv_um"] / math.sqrt(p["w_sf_um"] * p["l_sf_um"]),
            p["avt_mv_um"] / math.sqrt(p["w_sk_um"] * p["l_sk_um"]))


def offset_3sigma_mv(p):
    """3*sigma of the differential IF offset, analytic, mV."""
    s_sf, s_sk = _sigmas_mv(p)
    side = math.hypot(s_sf, p["gm_sk_over_gm_sf"] * s_sk)
    return 3 * math.sqrt(2) * side


def offset_draws_mv(p, n=N_DRAWS, seed=OFFSET_SEED):
    """n Monte Carlo differential offsets (mV): side = dVT_sf + r*dVT_sk per side, offset = P - N.
    The signs with which the follower and its sink move the output do not change the spread."""
    s_sf, s_sk = _sigmas_mv(p)
    d = np.random.default_rng(seed).standard_normal((n, 4)) * np.array([s_sf, s_sk, s_sf, s_sk])
    r = p["gm_sk_over_gm_sf"]
    return (d[:, 0] + r * d[:, 1]) - (d[:, 2] + r * d[:, 3])


def leakage_draws_dbm(p, n=N_DRAWS, seed=LEAK_SEED):
    """n Monte Carlo LO leakage powers (dBm into 50 ohm) at the RF port:
    |leak0 + kvt*(dVT_P - dVT_N)|^2/(2*50), dVT in V with sigma A_VT/sqrt(w_sw*l_sw)."""
    sigma_v = 1e-3 * p["avt_mv_um"] / math.sqrt(p["w_sw_um"] * p["l_sw_um"])
    d = np.random.default_rng(seed).standard_normal((n, 2)) * sigma_v
    phasor = complex(p["leak0_re_v"], p["leak0_im_v"]) + complex(p["kvt_re"], p["kvt_im"]) * (d[:, 0] - d[:, 1])
    power = np.abs(phasor) ** 2 / (2 * R_PORT)
    if not np.all(power > 0):
        raise ModelInputError(f"{p.path}: a leakage draw of exactly 0 V (leak0 and kvt both zero?): no power in dBm")
    return _dbm(power)


def clip_factor(a, v_m, v_lo, switch):
    """k(a) = (2/pi) int_0^pi c(v_m - v_lo - a cos t) cos^2 t dt, c from switch.csv (linear between rows).
    ModelInputError when the drain voltages asked leave the table."""
    lo, hi = v_m - v_lo - a, v_m - v_lo + a
    if lo < switch.x[0] or hi > switch.x[-1]:
        raise ModelInputError(
            f"{switch.path}: the switch drain swings {lo:.4g} to {hi:.4g} V, outside the table's "
            f"{switch.x[0]:g} to {switch.x[-1]:g} V (no extrapolation)")
    theta = (np.arange(N_THETA_CLIP) + 0.5) * np.pi / N_THETA_CLIP
    c = np.interp(v_m - v_lo - a * np.cos(theta), switch.x, switch.y)
    return float(2 * np.mean(c * np.cos(theta) ** 2))


def _pins():
    n = int(round((PIN_STOP_DBM - PIN_START_DBM) / PIN_STEP_DB)) + 1
    return np.linspace(PIN_START_DBM, PIN_STOP_DBM, n)


def p1db_sweep(p, transfer, switch, pin_dbm=None, follower=None):
    """The large-signal sweep (module docstring).  Returns a dict of arrays over pin_dbm (default -30
    to -10 dBm in 0.5 dB): a_gate_v, i1_ma, di0_ma, i_if_ma, a_lin_v, v_m_v, k, a_v, v_out_v, gain_db;
    and p1db_dbm (None when the gain has not fallen 1 dB by the last point), compression_end_db
    (gain at the first point less gain at the last)."""
    pin = _pins() if pin_dbm is None else np.asarray(pin_dbm, dtype=float)
    if pin.ndim != 1 or pin.size < 2 or not np.all(np.diff(pin) > 0):
        raise ModelInputError("p1db_sweep: pin_dbm must be at least 2 increasing powers")
    f = _spline(transfer)
    i_bl = p["i_bl_ma"]
    i0_rest = max(float(f(0.0)) - i_bl, 0.0)
    gc = gc_rf_ms(p)
    c_max = max(1.0, float(switch.y.max()))
    out = {k: np.empty(pin.size) for k in
           ("a_gate_v", "i1_ma", "di0_ma", "i_if_ma", "a_lin_v", "v_m_v", "v_rf_v", "k", "a_v", "v_out_v",
            "gain_db")}
    for j, pw in enumerate(pin):
        v_oc = 2 * math.sqrt(2 * p["rs_ohm"] * 1e-3 * 10 ** (pw / 10))
        a_g = p["vg_over_voc"] * v_oc
        reach = min(-transfer.x[0], transfer.x[-1])
        if a_g > reach:
            raise ModelInputError(
                f"{transfer.path}: at {pw:g} dBm the gate swings {a_g:.4g} V peak (vg_over_voc = "
                f"{p['vg_over_voc']:g}), past the table's {transfer.x[0]:g} to {transfer.x[-1]:g} V "
                "(no extrapolation): extend the table")
        i1, i0 = describing_function(transfer, a_g, f, floor_ma=i_bl)
        di0 = i0 - i0_rest
        i_if = gc * i1 / p["gm_ms"]                                   # mA
        a_lin = 1e-3 * i_if * p["zdiff_if_ohm"] / 4                   # V per side
        v_m = p["v_ifc_dc_v"] - p["rl_ohm"] * 1e-3 * di0 / 2
        # M_GM's RF current ripples both IF nodes (at f_RF and f_RF + f_LO); it adds to the LO's at the trough
        v_rf = 1e-3 * i1 * p["z_rf_ifc_ohm"]
        v_lo = p["v_lo_ifc_v"] + v_rf
        if not a_lin > 0:
            raise ModelInputError(f"{transfer.path}: no fundamental current at {pw:g} dBm (I1 = {i1:.3g} mA)")
        # k <= c_max, so a = a_lin*k(a) lies in [0, a_lin*c_max]; the table must hold that whole swing
        clip_factor(a_lin * c_max, v_m, v_lo, switch)
        g = lambda x: x - a_lin * clip_factor(x, v_m, v_lo, switch)  # noqa: E731
        if g(0.0) >= 0:
            raise ModelInputError(
                f"{switch.path}: the switch passes no current at the IF node's mean {v_m:.4g} V "
                f"less the LO ripple {v_lo:.4g} V")
        hi = a_lin * c_max
        # g(hi) >= 0 since k <= c_max; at or below rounding (c = c_max over the whole swing) a = hi
        a = hi if g(hi) <= 1e-12 * hi else brentq(g, 0.0, hi, xtol=1e-12, rtol=1e-12)
        # the followers carry the RF ripple with the IF
        v_out = 2 * a * p["a_out"] * follower_ratio(follower, a + v_rf)
        for key, val in (("a_gate_v", a_g), ("i1_ma", i1), ("di0_ma", di0), ("i_if_ma", i_if),
                         ("a_lin_v", a_lin), ("v_m_v", v_m), ("v_rf_v", v_rf), ("k", a / a_lin), ("a_v", a),
                         ("v_out_v", v_out), ("gain_db", _db(v_out / a_g))):
            out[key][j] = val
    gain = out["gain_db"]
    target = gain[0] - 1.0
    below = np.nonzero(gain <= target)[0]
    p1db = None
    if below.size:
        i = int(below[0])
        g0, g1 = gain[i - 1], gain[i]
        p1db = float(pin[i - 1] + (target - g0) * (pin[i] - pin[i - 1]) / (g1 - g0))
    out.update(pin_dbm=pin, p1db_dbm=p1db, compression_end_db=float(gain[0] - gain[-1]))
    return out


def cg_error_db(cg_model_db, cg_circuit_db):
    """CG_model - CG_circuit in dB, signed: negative when the model reads low."""
    for what, x in (("cg_model_db", cg_model_db), ("cg_circuit_db", cg_circuit_db)):
        if not math.isfinite(x):
            raise ModelInputError(f"{what} = {x} is not finite")
    return float(cg_model_db - cg_circuit_db)


def figures(folder, cg_circuit_db=None, large_signal=True):
    """The named figures of one corner's folder (params.csv, transfer.csv, switch.csv, follower.csv); without
    large_signal the P1dB sweep is left to the caller."""
    p = load_params(os.path.join(folder, "params.csv"))
    transfer = load_transfer(os.path.join(folder, "transfer.csv"))
    switch = load_switch(os.path.join(folder, "switch.csv"))
    follower = load_follower(os.path.join(folder, "follower.csv"))
    check_hold(p, transfer)
    cg = conversion_gain(p)
    leak = leakage_draws_dbm(p)
    fig = {
        "cg_model_db": cg["cg_db"],
        "cg_ifc_model_db": cg["cg_ifc_db"],
        "gc_model_ms": cg["gc_ms"],
    }
    fig.update({f"cg_{name}_db": v for name, v in cg["factors_db"].items()})
    fig.update({
        "iip3_model_dbm": iip3_dbm(transfer, p["vg_over_voc"], p["rs_ohm"]),
        "nf_model_db": nf_ssb_db(p["gm_lo_ms"], p["rs_ohm"], p["rl_ohm"], p["gamma"]),
        "offset_3sigma_mv": offset_3sigma_mv(p),
        "offset_mc_3sigma_mv": 3 * float(np.std(offset_draws_mv(p), ddof=1)),
        "leak_worst30_dbm": float(np.max(leak[:30])),
        "leak_p999_dbm": float(np.percentile(leak, 99.9)),
    })
    if large_signal:
        sweep = p1db_sweep(p, transfer, switch, follower=follower)
        fig.update({
            "sweep_gain_start_db": float(sweep["gain_db"][0]),
            "p1db_dbm": sweep["p1db_dbm"],
            "p1db_compression_end_db": sweep["compression_end_db"],
        })
    if cg_circuit_db is not None:
        fig["cg_error_db"] = cg_error_db(fig["cg_model_db"], cg_circuit_db)
    return fig


def main(argv=None):
    ap = argparse.ArgumentParser(prog="mixer.py", description="BOUMIX behavioural model: figures of one corner's folder")
    ap.add_argument("folder", help="folder with params.csv, transfer.csv, switch.csv and follower.csv")
    ap.add_argument("--cg-circuit", type=float, metavar="DB", help="the circuit's CG (dB) for cg_error_db")
    args = ap.parse_args(argv)
    try:
        fig = figures(args.folder, args.cg_circuit)
    except ModelInputError as exc:
        print(f"mixer.py: error: {exc}", file=sys.stderr)
        return 1
    for name, value in fig.items():
        if name == "p1db_dbm" and value is None:
            print(f"P1dB not reached: the gain has not fallen 1 dB by {PIN_STOP_DBM:g} dBm "
                  f"(compression at {PIN_STOP_DBM:g} dBm: {fig['p1db_compression_end_db']:.3f} dB)")
            continue
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
