"""Writes the wrdata cases of tests/test_measure.py in this folder."""

import math
import os

HERE = os.path.dirname(os.path.abspath(__file__))

# Differential conversion-gain case: RF 10 mV at 1 GHz on v(g), IF 40 mV differential at
# 100 MHz (CG = 20*log10(4) = 12.0412 dB); the LO at 900 MHz is common mode on both IF nodes
# and a 1.9 GHz product is differential; step 50 ps, window [2 ns, 22 ns] = 2 IF periods.
CG = dict(dt=50e-12, n=440, a_rf=0.010, a_if=0.040, ph_rf=0.3, ph_if=-1.2)

# Two-tone case: IF fundamentals 50 mV at 100 MHz and 45 mV at 110 MHz, IM3 50 uV at 90 MHz
# and 100 uV at 120 MHz (differential); step 0.25 ns, window [10 ns, 110 ns] = 10 periods of
# the 10 MHz spacing.
TT = dict(dt=0.25e-9, n=440, a100=0.050, a110=0.045, a90=50e-6, a120=100e-6)

# Default-digits case: a step of 10 ns/360 (not a short decimal) written with ngspice's
# default 8 decimals, whose rounding of the time column is about 1e-5 of the step.
DD = dict(dt=10e-9 / 360, n=1080, a=0.02)


def _s(a, f, t, ph=0.0):
    return a * math.sin(2 * math.pi * f * t + ph)


def _fmt(x, digits):
    return f"{x: .{digits}e} "


def _table(names, rows, digits=15):
    width = digits + 8
    head = " " + "".join(n.ljust(width) for n in names)
    body = ["".join(_fmt(x, digits) for x in r) for r in rows]
    return "\n".join([head] + body) + "\n"


def cg_rows():
    p = CG
    rows = []
    for k in range(p["n"] + 1):
        t = k * p["dt"]
        cm = 0.70 + _s(0.030, 900e6, t, 0.5)
        dif = _s(p["a_if"], 100e6, t, p["ph_if"]) + _s(0.004, 1.9e9, t, 1.0)
        g = 0.55 + _s(p["a_rf"], 1e9, t, p["ph_rf"])
        rows.append((t, cm + dif / 2, cm - dif / 2, g))
    return rows


def tt_rows():
    p = TT
    rows = []
    for k in range(p["n"] + 1):
        t = k * p["dt"]
        dif = (_s(p["a100"], 100e6, t, 0.1) + _s(p["a110"], 110e6, t, 0.7)
               + _s(p["a90"], 90e6, t, -0.4) + _s(p["a120"], 120e6, t, 2.0))
        rows.append((t, 0.65 + dif / 2, 0.65 - dif / 2))
    return rows


def dd_rows():
    p = DD
    return [(k * p["dt"], 0.6 + _s(p["a"], 100e6, k * p["dt"])) for k in range(p["n"] + 1)]


def _j(lines):
    return "\n".join(lines) + "\n"


def files():
    """{file name: text} of every case."""
    cg = _table(["time", "v(ifp)", "v(ifn)", "v(g)"], cg_rows())
    tt = _table(["time", "v(ifp)", "v(ifn)"], tt_rows())
    short = tt_rows()[:12]
    good = _table(["time", "v(ifp)", "v(ifn)"], short).splitlines()
    unequal = good[:]
    unequal[5] = unequal[5].rsplit(None, 1)[0]           # one row lacks its last entry
    nonnum = good[:]
    nonnum[6] = nonnum[6].replace("e-", "x-", 1)          # '2.5x-10' is not a number
    nan = good[:]
    f = nan[7].split()
    nan[7] = " " + "  ".join([f[0], "nan", f[2]]) + " "  # what ngspice prints for a NaN
    inf = good[:]
    f = inf[8].split()
    inf[8] = " " + "  ".join([f[0], f[1], "-inf"]) + " "
    # Without `set wr_singlescale` ngspice repeats the scale before every vector.
    nosingle = [" time                   v(ifp)                 time                   v(ifn)"]
    nosingle += ["".join(_fmt(x, 15) for x in (r[0], r[1], r[0], r[2])) for r in short]
    # Without `set wr_vecnames` there is no header.
    nonames = good[1:]
    dd = _table(["time", "v(out)"], dd_rows(), digits=8)
    return {
        "cg_diff.txt": cg,
        "two_tone.txt": tt,
        "bad_unequal_rows.txt": _j(unequal),
        "bad_non_numeric.txt": _j(nonnum),
        "bad_nan.txt": _j(nan),
        "bad_inf.txt": _j(inf),
        "bad_no_singlescale.txt": _j(nosingle),
        "bad_no_vecnames.txt": _j(nonames),
        "bad_header_only.txt": good[0] + "\n",
        "default_digits.txt": dd,
    }


def write_all(outdir=HERE):
    for name, text in files().items():
        with open(os.path.join(outdir, name), "w", encoding="ascii", newline="\n") as fh:
            fh.write(text)


if __name__ == "__main__":
    write_all()
