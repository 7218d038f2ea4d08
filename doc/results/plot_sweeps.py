"""The sweeps' plots from the CSVs that doc/results/sweeps.py writes."""

import csv
import os
import re
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
RESULTS = os.path.join(ROOT, "doc", "results")
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
STYLE = {"tt": ("k", "o"), "ss_cold": ("tab:blue", "v"), "ss_hot": ("tab:red", "v"),
         "ff_cold": ("tab:cyan", "^"), "ff_hot": ("tab:orange", "^")}


def read(name):
    """(header comment lines, rows as dicts) of doc/results/NAME.csv."""
    path = os.path.join(RESULTS, f"{name}.csv")
    lines = open(path).read().splitlines()
    header = [ln[2:] for ln in lines if ln.startswith("#")]
    rows = list(csv.DictReader([ln for ln in lines if not ln.startswith("#")]))
    return header, rows


def caption(name, header, rows):
    commit = next((re.search(r"git commit ([0-9a-f]{7})", ln) for ln in header if ln.startswith("sources:")), None)
    date = next((ln.split()[1] for ln in header if ln.startswith("date:")), "?")
    bad = [r for r in rows if r["status"] != "ok"]
    text = (f"doc/results/{name}.csv ({date}, commit {commit.group(1) if commit else '?'}): transistors, "
            "bmx_core extracted from the drawn layout, other blocks schematics")
    if bad:
        text += f"; {len(bad)} point(s) not drawn: " + ", ".join(sorted({r['status'] for r in bad}))
    return text


def num(row, key):
    return float(row[key]) if row.get(key) not in (None, "") else None


def by_corner(ax, rows, x, y, **kw):
    for c in CORNERS:
        pts = sorted((num(r, x), num(r, y)) for r in rows if r["corner"] == c and r["status"] == "ok")
        if pts:
            color, marker = STYLE[c]
            ax.plot([p[0] for p in pts], [p[1] for p in pts], color=color, marker=marker, ms=4, lw=1.2, label=c, **kw)


def save(fig, ax, name, header, rows, png):
    ax.grid(True, lw=0.4, alpha=0.6)
    fig.text(0.01, 0.01, textwrap.fill(caption(name, header, rows), 125), fontsize=6.5, ha="left", va="bottom")
    fig.tight_layout(rect=(0, 0.06, 1, 1))
    path = os.path.join(ROOT, "doc", png)
    fig.savefig(path, dpi=100)
    plt.close(fig)
    print(f"plot_sweeps: wrote doc/{png} ({os.path.getsize(path) // 1024} kB)")


def corner_legend(ax, rows):
    where = {r["corner"]: f"{r['corner']} ({float(r['vdd']):.2f} V, {float(r['temp_c']):.0f} C)"
             for r in rows if r["status"] == "ok"}
    handles, labels = ax.get_legend_handles_labels()
    ax.legend(handles, [where.get(lb, lb) for lb in labels], fontsize=7, loc="best")


def plot_by_corner(name, x, y, xlabel, ylabel, title):
    """One of the sweeps as a curve a corner: name's CSV, its columns x and y, into doc/sweep_NAME.png."""
    header, rows = read(name)
    fig, ax = plt.subplots(figsize=(6.4, 4.0))
    by_corner(ax, rows, x, y)
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.set_title(title)
    corner_legend(ax, rows)
    save(fig, ax, name, header, rows, f"sweep_{name}.png")


def plot_if_freq():
    plot_by_corner("if_freq", "f_if_mhz", "cg_db", "IF frequency (MHz); LO 900 MHz, RF = LO + IF at -30 dBm",
                   "conversion gain at the output (dB)", "BOUMIX conversion gain against IF frequency, five corners")


def plot_lo_power():
    plot_by_corner("lo_power", "plo_dbm", "cg_db", "LO power per side into 50 ohm (dBm); RF 1 GHz at -30 dBm, IF 100 MHz",
                   "conversion gain at the output (dB)", "BOUMIX conversion gain against LO power, five corners")


def plot_iip3_lo():
    plot_by_corner("iip3_lo", "plo_dbm", "iip3_dbm",
                   "LO power per side into 50 ohm (dBm); two -30 dBm tones at 1000 and 1010 MHz",
                   "IIP3, worse side (dBm)", "BOUMIX IIP3 against LO power, five corners")


def plot_tones():
    header, rows = read("tones")
    fig, ax = plt.subplots(figsize=(6.4, 4.0))
    ok = [r for r in rows if r["status"] == "ok" and r["dbm_2k"] not in ("", None)]
    f = [num(r, "f_mhz") for r in ok]
    p = [num(r, "dbm_2k") for r in ok]
    floor = min(p) - 10 if p else -150
    ax.vlines(f, floor, p, color="tab:blue", lw=1.5)
    ax.plot(f, p, "o", color="tab:blue", ms=3)
    for r in ok:
        if r["product"].startswith(("fundamental", "IM3", "order 2")):
            # the product's frequencies alone: f1, 2*f1 - f2, f1 + f2, ...
            ax.annotate(re.sub(r"^(fundamental|IM\d|order \d) ", "", r["product"]).replace(" ", ""), (num(r, "f_mhz"), num(r, "dbm_2k")),
                        textcoords="offset points", xytext=(0, 4), fontsize=6.5,
                        ha="right" if num(r, "f_mhz") < 100 else "left" if num(r, "f_mhz") > 110 else "center")
    ax.set_ylim(floor, max(p) + 25 if p else 0)
    ax.set_xlim(-5, 305)
    ax.set_xlabel("output frequency (MHz), 10 MHz bins; f1, f2 = 100, 110 MHz")
    ax.set_ylabel("power into 2 kohm differential (dBm)")
    ax.set_title("BOUMIX two-tone output spectrum at tt, tones -30 dBm at 1000 and 1010 MHz", fontsize=10)
    save(fig, ax, "tones", header, rows, "sweep_tones.png")


PLOTS = {"if_freq": plot_if_freq, "lo_power": plot_lo_power, "iip3_lo": plot_iip3_lo, "tones": plot_tones}


def main(names):
    unknown = [n for n in names if n not in PLOTS]
    if unknown:
        sys.exit(f"plot_sweeps: no plot {', '.join(unknown)}; the plots are {', '.join(PLOTS)}")
    for name in names or list(PLOTS):
        if not os.path.isfile(os.path.join(RESULTS, f"{name}.csv")):
            if names:
                sys.exit(f"plot_sweeps: doc/results/{name}.csv does not exist; run the sweep first")
            print(f"plot_sweeps: no doc/results/{name}.csv, no plot (run: python3 doc/results/sweeps.py {name})")
            continue
        PLOTS[name]()


if __name__ == "__main__":
    main(sys.argv[1:])
