"""The corner crossings of BOUMIX (make crossings): each bench through `signoff sim`, into doc/results/crossings.csv.

Usage: python3 doc/results/crossings.py            (JOBS from the environment, default 2)

The locked five corners pair slow MOS with wcs passives and fast MOS with bcs. The crossings pair them the
other way, each at -40 and 105 C and at 1.08 and 1.32 V: eight corners, in doc/results/crossings.corners.toml
(design review DR-21). They are defined outside signoff/, which CI runs whole: doc/results/crossings.toml is
the whole mixer's configuration with them added, doc/results/crossings_core.toml the drawn core's.

    mix, iip3       the whole mixer (bmx_core drawn and extracted, the other blocks schematics)   crossings.toml
    lobuf_check     bmx_lobuf on the real switch pair (the LO buffer's shortest bench)            crossings.toml
    bias_sf_check   bmx_bias and both bmx_sf followers (the bias and followers' shortest bench)   crossings.toml
    core            the drawn core alone, extracted, driven as in the mixer (its row core_cg)    crossings_core.toml

One `signoff sim` for each configuration and supply: the corners at that supply, with --at vdd set to it (so
that the rows' own sweep, at = {vdd = [1.08, 1.32]}, does not run each corner at both ends) and --samples 0 (the
crossings are nominal points: no mismatch row runs there). Runs go under build/crossings/ (not committed), at
most JOBS ngspice runs at a time. signoff's exit code is not the judge (a row that names tt alone, or a design
target, is missed here by design): each run is, by the line signoff prints for it. A run that signoff voided,
one whose netlist or conditions are not what this script asked for, or one that lacks a figure stays in the CSV
as failed with its reason; when a file that the runs read (netlists, the extraction, benches, post scripts,
configurations) changed while they ran, every run is failed. Exit 1 when any run failed.
"""

import csv
import datetime
import glob
import hashlib
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from sweeps import ROOT, fmt, git, name_values, write_csv  # noqa: E402  (doc/results/sweeps.py)

RESULTS = "doc/results"
CORNER_FILE = f"{RESULTS}/crossings.corners.toml"
OUT = "build/crossings"
CSV_NAME = f"{RESULTS}/crossings.csv"
JOBS = int(os.environ.get("JOBS", "2"))

# configuration, its benches, and the figures that each bench must print (a run without one failed)
RUNS = [
    (f"{RESULTS}/crossings.toml", "mixer", {
        "mix": ["cg_db", "cg_ifc_db", "power_mw", "tail_min", "tail_on", "sink_vds_margin", "ifc_swing", "ifc_trough"],
        "iip3": ["iip3_dbm", "iip3_low_dbm", "iip3_high_dbm", "sink_vds_margin", "ifc_swing", "ifc_trough"],
        "headroom": ["cg_db", "id_ma", "tail_min", "gm_vds_margin", "sw_vds_ov", "replica_share", "vrt"],
        "lobuf_check": ["i_lobuf_ma", "vgb", "vtgt", "amp_logp", "cross_share", "tail_min", "tail_on", "id_ma"],
        "bias_sf_check": ["i_bias_ma", "i_sf_ma", "vbn", "vbg", "vsfb", "replica_margin", "sink_dc_margin",
                          "sf_margin_150mv", "sink_vds_margin", "a_sf_db", "h_ac_db"],
    }),
    (f"{RESULTS}/crossings_core.toml", "core", {
        "core": ["cg_ifc_db", "cg_db", "tail_min", "tail_on", "ifc_swing", "ifc_trough"],
    }),
]
# benches that hold the drawn core: their run must have simulated its extraction
ON_CORE = {"mix", "iip3", "headroom", "core"}

# the summary: bench, figure, which end is worst, unit, what it is
SUMMARY = [
    ("mix", "cg_db", "min", "dB", "conversion gain, whole mixer"),
    ("iip3", "iip3_dbm", "min", "dBm", "IIP3, two -30 dBm tones"),
    ("mix", "sink_vds_margin", "min", "V", "follower sinks' V_DS - V_dsat, one tone"),
    ("iip3", "sink_vds_margin", "min", "V", "follower sinks' V_DS - V_dsat, two tones"),
    ("mix", "tail_min", "min", "V", "TAIL at the LO crossing, whole mixer"),
    ("mix", "power_mw", "max", "mW", "power, whole mixer"),
    ("headroom", "sw_vds_ov", "min", "V", "conducting switch's V_DS - V_ov at the IF trough"),
    ("headroom", "gm_vds_margin", "min", "V", "M_GM's V_DS - V_dsat at the LO crossing"),
    ("headroom", "replica_share", "min", "", "the switch replica's follower's share of its branch"),
    ("core", "cg_ifc_db", "min", "dB", "the drawn core's gain at IFP_C, IFN_C"),
    ("core", "tail_min", "min", "V", "TAIL at the LO crossing, core bench"),
    ("lobuf_check", "tail_min", "min", "V", "TAIL at the crossing, LO buffer on the switch pair"),
    ("lobuf_check", "amp_logp", "min", "V", "LO amplitude at a switch gate"),
    ("lobuf_check", "cross_share", "max", "", "share of the LO period with both switches on"),
    ("bias_sf_check", "sink_vds_margin", "min", "V", "follower sink's V_DS - V_dsat at the output trough"),
    ("bias_sf_check", "replica_margin", "min", "V", "VSFB replica's source less its sink's V_dsat"),
    ("bias_sf_check", "sf_margin_150mv", "min", "V", "follower's V_DS - V_dsat with 0.15 V of swing"),
    ("bias_sf_check", "a_sf_db", "min", "dB", "follower gain at 100 MHz"),
    ("bias_sf_check", "h_ac_db", "min", "dB", "follower input coupling at 100 MHz"),
]
# the rows whose bounds the summary quotes (margins only: signoff judges rows, this script does not)
ROW_FILES = ["signoff/boumix.limits.toml", "signoff/boumix.toml", "signoff/bmx_core.limits.toml"]

# what the runs read: a change to any of them while the crossings run (another designer's `make netlist layout`)
# leaves runs of two designs side by side, so every run is then failed
INPUTS = ["build/layout/bmx_core.ext.spice", "build/xschem/*.spice", "netlist/*", "benches/*", "benches/blocks/*",
          "model/__init__.py", "measure/post.py", "measure/measure.py", "signoff/*.toml", f"{RESULTS}/crossings*.toml"]

COLUMNS = ["bench", "corner", "process", "passives", "temp_c", "vdd", "figure", "value", "core", "status", "reason",
           "run"]


def corners():
    """The eight crossings, in the file's order: name, process, passives (res = cap = hbt), temp, vdd."""
    with open(os.path.join(ROOT, CORNER_FILE), "rb") as fh:
        found = tomllib.load(fh).get("corner", [])
    out = []
    for c in found:
        passives = {c.get(k) for k in ("res", "cap", "hbt")}
        if len(passives) != 1:
            sys.exit(f"crossings: corner {c['name']} in {CORNER_FILE} mixes passives {sorted(map(str, passives))}")
        out.append({"corner": c["name"], "process": c["process"], "passives": passives.pop(),
                    "temp_c": float(c["temp"]), "vdd": float(c["vdd"])})
    if len(out) != 8:
        sys.exit(f"crossings: {CORNER_FILE} holds {len(out)} corners, not the eight crossings")
    return out


def where(c):
    return f"{c['corner']} ({c['process']}, {c['passives']}, {c['temp_c']:.0f} C, {c['vdd']:.2f} V)"


# --------------------------------------------------------------------------------------------
# Running signoff sim, and judging each run by signoff's line for it
# --------------------------------------------------------------------------------------------

def sim(config, benches, names, vdd, out):
    """One `signoff sim` into out; returns (the command as text, exit code, its log's lines)."""
    cmd = ["signoff", "sim", config, *benches, "--corner", ",".join(names), "--at", f"vdd={vdd:g}",
           "--samples", "0", "-j", str(JOBS), "--out", out]
    text = " ".join(shlex.quote(c) for c in cmd)
    # signoff empties --out itself, but not when it stops before running: no stale run may stand in
    shutil.rmtree(os.path.join(ROOT, out), ignore_errors=True)
    os.makedirs(os.path.join(ROOT, OUT), exist_ok=True)
    log = os.path.join(ROOT, out + ".log")
    print(f"crossings: {text}", flush=True)
    t0 = time.time()
    with open(log, "w") as fh:
        rc = subprocess.call(cmd, cwd=ROOT, stdout=fh, stderr=subprocess.STDOUT)
    lines = [ln.rstrip("\n") for ln in open(log, errors="replace")]
    last = next((ln.strip() for ln in reversed(lines) if ln.strip()), "no output")
    print(f"crossings: exit {rc} after {time.time() - t0:.0f} s: {last}", flush=True)
    for ln in lines:
        if ln.startswith("row "):
            print(f"  signoff: {ln}", flush=True)
    return text, rc, lines


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def signoff_line(lines, bench, corner, vdd):
    """signoff's line for one run: ('ok', {figure: value}) or ('failed', its reason), None when absent."""
    head = f"{bench} {corner} vdd={vdd:g}: "
    hits = [ln[len(head):] for ln in lines if ln.startswith(head)]
    if not hits:
        return None
    rest = hits[-1].strip()
    pairs = [p.strip() for p in rest.split(",")]
    got = [re.fullmatch(rf"([A-Za-z_]\w*)=({NUMBER})", p) for p in pairs]
    if rest and all(got):
        return "ok", {m.group(1): float(m.group(2)) for m in got}
    return "failed", rest


def log_figures(folder):
    """Full-precision figures from a run's post.log and run.log ('name = number', and .meas lines with their
    'from=... to=...' tail), the post's last."""
    found = {}
    path = os.path.join(folder, "run.log")
    if os.path.isfile(path):
        for line in open(path, errors="replace"):
            m = re.match(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(\s+\w+=.*)?\s*$", line)
            if m:
                found[m.group(1)] = float(m.group(2))
    found.update(name_values(os.path.join(folder, "post.log")))
    return found


def deck_conditions(folder):
    """(process, passives, temp, vdd) from the first line of the run's deck, as signoff wrote it."""
    path = os.path.join(folder, "run.sp")
    if not os.path.isfile(path):
        return None
    first = open(path, errors="replace").readline()
    m = re.match(r"\* run at (\w+), ([0-9.]+) V, (-?[0-9.]+) C, res (\w+), cap (\w+), hbt (\w+)", first)
    if not m:
        return None
    return m.group(1), {m.group(4), m.group(5), m.group(6)}, float(m.group(3)), float(m.group(2))


def core_netlist(folder):
    path = os.path.join(folder, "cells.spice")
    text = open(path, errors="replace").read() if os.path.isfile(path) else ""
    if re.search(r"bmx_core, extracted by (Magic|the project)", text):
        return "extracted"
    return "schematic" if ".subckt bmx_core" in text else "absent"


def judge(out, bench, c, want, lines, rc, last):
    """Every CSV row of one bench at one crossing (run under out): its figures, or the wanted ones empty with
    the reason."""
    folder = os.path.join(out, "spec", bench, f"{c['corner']}_vdd_{c['vdd']:g}")
    base = {"bench": bench, **{k: c[k] for k in ("corner", "process", "passives", "temp_c", "vdd")},
            "run": folder}
    path = os.path.join(ROOT, folder)
    core = core_netlist(path) if bench in ON_CORE else "-"
    said = signoff_line(lines, bench, c["corner"], c["vdd"])
    figures, status, reason = {}, "ok", ""
    if said is None:
        status, reason = "failed", f"signoff sim printed no line for this run (exit {rc}: {last})"
    elif said[0] == "failed":
        status, reason = "failed", said[1]
    else:
        logged = log_figures(path)
        figures = {k: logged.get(k, v) for k, v in said[1].items()}
        cond = deck_conditions(path)
        absent = [k for k in want if k not in figures]
        bad = [k for k, v in figures.items() if not math.isfinite(v)]
        if cond is None:
            status, reason = "failed", f"no run.sp with signoff's conditions line in {folder}"
        elif (cond[0], cond[1], cond[2], cond[3]) != (c["process"], {c["passives"]}, c["temp_c"], c["vdd"]):
            status, reason = "failed", (f"the run was at {cond[0]}, {'/'.join(sorted(cond[1]))}, {cond[2]:g} C, "
                                        f"{cond[3]:g} V, not at the crossing")
        elif absent:
            status, reason = "failed", "no figure " + ", ".join(absent)
        elif bad:
            status, reason = "failed", "not a number: " + ", ".join(bad)
        elif bench in ON_CORE and core != "extracted":
            status, reason = "failed", f"the core was {core}, not the drawn layout extracted"
    names = list(figures) + [k for k in want if k not in figures]
    return [{**base, "figure": k, "value": figures.get(k), "core": core, "status": status, "reason": reason[:200]}
            for k in names]


# --------------------------------------------------------------------------------------------
# Summary and CSV
# --------------------------------------------------------------------------------------------

def bounds():
    """{bench.figure: [(row, min, max, unit)]} of the rows that run at every corner (not tt alone, no samples)."""
    out = {}
    for path in ROW_FILES:
        with open(os.path.join(ROOT, path), "rb") as fh:
            for r in tomllib.load(fh).get("spec", []):
                if "corners" in r or "samples" in r:
                    continue
                out.setdefault(r["figure"], []).append((r["name"], r.get("min"), r.get("max"), r.get("unit", "")))
    return out


def summary(rows, cs):
    by = {c["corner"]: c for c in cs}
    lim = bounds()
    lines = []
    for bench, figure, end, unit, what in SUMMARY:
        pts = [r for r in rows if r["bench"] == bench and r["figure"] == figure]
        ok = [r for r in pts if r["status"] == "ok" and r["value"] is not None]
        failed = sorted({r["corner"] for r in pts if r["status"] != "ok"})
        failed = ["all eight"] if len(failed) == len(cs) else failed
        u = f" {unit}" if unit else ""
        if not ok:
            lines.append(f"{bench}.{figure} ({what}): no point ok" + (f"; failed at {', '.join(failed)}" if failed else ""))
            continue
        w = (min if end == "min" else max)(ok, key=lambda r: r["value"])
        lo, hi = min(r["value"] for r in ok), max(r["value"] for r in ok)
        text = (f"{bench}.{figure} ({what}): worst {w['value']:.4g}{u} at {where(by[w['corner']])}; "
                f"{lo:.4g} to {hi:.4g}{u} over {len(ok)} of {len(cs)} crossings")
        for name, mn, mx, _ in lim.get(f"{bench}.{figure}", []):
            spare = w["value"] - mn if end == "min" and mn is not None else mx - w["value"] if mx is not None else None
            if spare is not None:
                bound = f">= {mn:g}" if end == "min" else f"<= {mx:g}"
                text += (f"; row {name} {bound}{u}: " +
                         (f"{spare:.3g}{u} to spare" if spare >= 0 else f"short by {-spare:.3g}{u}"))
        if failed:
            text += f"; FAILED at {', '.join(failed)}"
        lines.append(text)
    return lines


def source_state():
    """The commit, and whether the work tree was dirty (this CSV, about to be written, not counted)."""
    status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True).stdout
    dirty = [ln[3:] for ln in status.splitlines() if ln[3:] != CSV_NAME]
    state = f"commit {git('rev-parse', '--short', 'HEAD')}, "
    if not dirty:
        return state + "work tree clean"
    shown = ", ".join(dirty[:12]) + (f" and {len(dirty) - 12} more" if len(dirty) > 12 else "")
    return state + f"work tree dirty: {shown}"


def inputs():
    """{path: sha1} of every file that the runs read."""
    found = {}
    for pattern in INPUTS:
        for path in sorted(p for p in glob.glob(os.path.join(ROOT, pattern)) if os.path.isfile(p)):
            with open(path, "rb") as fh:
                found[os.path.relpath(path, ROOT)] = hashlib.sha1(fh.read()).hexdigest()
    return found


def main():
    if len(sys.argv) > 1:
        sys.exit(__doc__)
    cs = corners()
    state = source_state()
    before = inputs()
    started, t0 = datetime.datetime.now(datetime.timezone.utc), time.time()
    commands, rows = [], []
    for config, tag, benches in RUNS:
        for vdd in sorted({c["vdd"] for c in cs}):
            at = [c for c in cs if c["vdd"] == vdd]
            out = f"{OUT}/{tag}_{vdd * 100:.0f}"
            text, rc, lines = sim(config, list(benches), [c["corner"] for c in at], vdd, out)
            last = next((ln.strip() for ln in reversed(lines) if ln.strip()), "no output")[:160]
            commands += [text, f"  exit {rc} (not the judge): {last}"]
            for bench, want in benches.items():
                for c in at:
                    rows += judge(out, bench, c, want, lines, rc, last)
    took = time.time() - t0
    after = inputs()
    changed = sorted(k for k in set(before) | set(after) if before.get(k) != after.get(k))
    if changed:
        why = ("inputs changed while the crossings ran (rerun make crossings): " + ", ".join(changed))[:200]
        print(f"crossings: {why}", flush=True)
        for r in rows:
            r["status"], r["reason"] = "failed", (why if r["status"] == "ok" else f"{r['reason']}; {why}")[:200]
    order = {c["corner"]: i for i, c in enumerate(cs)}
    bench_order = [b for _, _, benches in RUNS for b in benches]
    rows.sort(key=lambda r: (bench_order.index(r["bench"]), order[r["corner"]]))
    lines = summary(rows, cs)
    n_runs = len({(r["bench"], r["corner"]) for r in rows})
    n_failed = len({(r["bench"], r["corner"]) for r in rows if r["status"] != "ok"})
    header = [
        f"{CSV_NAME}: the corner crossings (design review DR-21): slow MOS with bcs passives and fast MOS with wcs "
        "passives (rppd, MIM and HBT models together), each at -40 and 105 C and at 1.08 and 1.32 V; one row per bench, "
        "crossing and figure",
        f"made by: make crossings (python3 doc/results/crossings.py, JOBS={JOBS}), which ran:",
        *[f"  {c}" for c in commands],
        f"date: {started:%Y-%m-%d %H:%M} UTC, {took / 60:.1f} min",
        f"sources: {state}",
        f"corners: {CORNER_FILE}, included by {RESULTS}/crossings.toml (signoff/boumix.toml) and "
        f"{RESULTS}/crossings_core.toml (signoff/bmx_core.toml); outside signoff/, so CI never runs them",
        "netlists: each call's last line above names them; mix, iip3 and core on bmx_core drawn and extracted (Magic, "
        "capacitance only; the core column says what each run's cells.spice held), the other blocks xschem schematics; "
        "lobuf_check and bias_sf_check on schematics alone (core -)",
        "kit: IHP SG13G2 sg13_lv MOS under $PDK_ROOT, ngspice through signoff sim",
        f"runs: {n_runs} (bench and crossing), {n_runs - n_failed} ok, {n_failed} failed",
        *[f"summary: {ln}" for ln in lines],
        "status: ok, or failed with the reason (signoff's line for the run, or what this script found wrong); "
        "a failed run keeps a row for each figure it had to print",
    ]
    write_csv("crossings", header, COLUMNS, rows)
    print(f"crossings: {n_runs} runs, {n_failed} failed, in {took / 60:.1f} min ({state})")
    for ln in lines:
        print(f"crossings: {ln}")
    return 1 if n_failed else 0


if __name__ == "__main__":
    sys.exit(main())
