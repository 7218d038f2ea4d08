"""The corner crossings (make crossings): each bench through signoff sim, into doc/results/crossings.csv."""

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

USAGE = "usage: JOBS=N python3 doc/results/crossings.py"
CORNER_FILE = f"{RESULTS}/crossings.corners.toml"
OUT = "build/crossings"
CSV_NAME = f"{RESULTS}/crossings.csv"
JOBS = int(os.environ.get("JOBS", "2"))

# configuration, tag, mismatch samples, its benches, and the figures that each bench must print (a run without
# one failed). headroom runs nominal and with the 8 seeds of its mismatch rows, the others nominal only.
SEEDS = 8
RUNS = [
    (f"{RESULTS}/crossings.toml", "mixer", 0, {
        "mix": ["cg_db", "cg_ifc_db", "power_mw", "tail_min", "tail_on", "sink_vds_margin", "ifc_swing", "ifc_trough"],
        "iip3": ["iip3_dbm", "iip3_low_dbm", "iip3_high_dbm", "sink_vds_margin", "ifc_swing", "ifc_trough"],
        "lobuf_check": ["i_lobuf_ma", "vgb", "vtgt", "amp_logp", "cross_share", "tail_min", "tail_on", "id_ma"],
        "bias_sf_check": ["i_bias_ma", "i_sf_ma", "vbn", "vbg", "vsfb", "replica_margin", "sink_dc_margin",
                          "sf_margin_150mv", "sink_vds_margin", "a_sf_db", "h_ac_db"],
    }),
    (f"{RESULTS}/crossings_core.toml", "core", 0, {
        "core": ["cg_ifc_db", "cg_db", "tail_min", "tail_on", "ifc_swing", "ifc_trough"],
    }),
    (f"{RESULTS}/crossings_lobuf.toml", "lobuf", 0, {
        "lobuf_block": ["gm_vds_margin", "amp_logp", "vgb", "vrt", "cross_share", "i_lobuf_ma", "tail_min"],
    }),
    (f"{RESULTS}/crossings.toml", "seeds", SEEDS, {
        "headroom": ["cg_db", "id_ma", "i_sw_ma", "tail_min", "gm_vds_margin", "sw_vds_ov", "replica_share", "vrt"],
    }),
]
# the drawn leaves: a run of the whole mixer must have simulated each one's extraction
LEAVES = ["bmx_core", "bmx_lobuf", "bmx_sf", "bmx_bias"]
# what each bench's run must have simulated extracted: the whole mixer's benches take all four leaves from signoff,
# the core's bench the core alone (its deck includes the other blocks' schematics); the block checks include the
# schematics of what they test themselves
EXTRACTED = {"mix": "all four extracted", "iip3": "all four extracted", "headroom": "all four extracted",
             "core": "extracted: bmx_core", "lobuf_block": "extracted: bmx_lobuf"}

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
    ("headroom", "i_sw_ma", "max", "mA", "the switches' current, I_D less the bleeder's"),
    ("core", "cg_ifc_db", "min", "dB", "the drawn core's gain at IFP_C, IFN_C"),
    ("core", "tail_min", "min", "V", "TAIL at the LO crossing, core bench"),
    ("lobuf_check", "tail_min", "min", "V", "TAIL at the crossing, LO buffer on the switch pair"),
    ("lobuf_block", "amp_logp", "min", "V", "LO amplitude at a switch gate, the drawn buffer"),
    ("lobuf_block", "amp_logp", "max", "V", "LO amplitude at a switch gate, the drawn buffer"),
    ("lobuf_block", "cross_share", "max", "", "share of the LO period with both switches on, the drawn buffer"),
    ("lobuf_block", "gm_vds_margin", "min", "V", "M_GM's V_DS - V_dsat at the LO crossing, the drawn buffer"),
    ("lobuf_check", "amp_logp", "min", "V", "LO amplitude at a switch gate"),
    ("lobuf_check", "cross_share", "max", "", "share of the LO period with both switches on"),
    ("bias_sf_check", "sink_vds_margin", "min", "V", "follower sink's V_DS - V_dsat at the output trough"),
    ("bias_sf_check", "replica_margin", "min", "V", "VSFB replica's source less its sink's V_dsat"),
    ("bias_sf_check", "sf_margin_150mv", "min", "V", "follower's V_DS - V_dsat with 0.15 V of swing"),
    ("bias_sf_check", "a_sf_db", "min", "dB", "follower gain at 100 MHz"),
    ("bias_sf_check", "h_ac_db", "min", "dB", "follower input coupling at 100 MHz"),
]
# the rows whose bounds the summary quotes (margins only: signoff judges rows, this script does not)
ROW_FILES = ["signoff/boumix.limits.toml", "signoff/boumix.toml", "signoff/bmx_core.limits.toml", "signoff/bmx_lobuf.toml"]

# what the runs read: a change to any of them while the crossings run (another designer's `make netlist layout`)
# leaves runs of two designs side by side, so every run is then failed
INPUTS = ["build/layout/*.ext.spice", "build/xschem/*.spice", "netlist/*", "benches/*", "benches/blocks/*",
          "model/__init__.py", "measure/post.py", "measure/measure.py", "signoff/*.toml", f"{RESULTS}/crossings*.toml"]

COLUMNS = ["bench", "corner", "process", "passives", "temp_c", "vdd", "seed", "figure", "value", "leaves", "status",
           "reason", "run"]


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

def sim(config, benches, names, vdd, out, samples):
    """One `signoff sim` into out; returns (the command as text, exit code, its log's lines)."""
    cmd = ["signoff", "sim", config, *benches, "--corner", ",".join(names), "--at", f"vdd={vdd:g}",
           "--samples", str(samples), "-j", str(JOBS), "--out", out]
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


def signoff_line(lines, bench, corner, vdd, tail=""):
    """signoff's line for one run: ('ok', {figure: value}) or ('failed', its reason), None when absent. The seeds'
    line (tail ' mismatch') gives ranges, not figures: it is ok only when no run of it failed."""
    head = f"{bench} {corner} vdd={vdd:g}{tail}: "
    hits = [ln[len(head):] for ln in lines if ln.startswith(head)]
    if not hits:
        return None
    rest = hits[-1].strip()
    if tail:
        return ("failed", rest) if re.search(r"\bruns? failed\b|not measured", rest) else ("ok", {})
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


def leaves(folder):
    """Which drawn leaves the run simulated extracted: 'all four extracted', or those that were not."""
    path = os.path.join(folder, "cells.spice")
    text = open(path, errors="replace").read() if os.path.isfile(path) else ""
    given = [c for c in LEAVES if re.search(rf"^\* {c}\b", text, re.M)]
    plain = [c for c in given if not re.search(rf"^\* {c}, extracted by (Magic|the project)", text, re.M)]
    if not given:
        return "none given"
    if plain:
        return "schematic: " + " ".join(plain)
    return "all four extracted" if len(given) == len(LEAVES) else "extracted: " + " ".join(given)


def judge(out, bench, c, want, lines, rc, last, seed=None):
    """Every CSV row of one bench at one crossing and seed (run under out): its figures, or the wanted ones empty
    with the reason."""
    folder = os.path.join(out, "spec", bench, f"{c['corner']}_vdd_{c['vdd']:g}" + (f"_sample_{seed}" if seed else ""))
    base = {"bench": bench, **{k: c[k] for k in ("corner", "process", "passives", "temp_c", "vdd")},
            "seed": seed if seed else "", "run": folder}
    path = os.path.join(ROOT, folder)
    took = leaves(path) if bench in EXTRACTED else "schematics in the deck"
    said = signoff_line(lines, bench, c["corner"], c["vdd"], " mismatch" if seed else "")
    figures, status, reason = {}, "ok", ""
    if said is None:
        status, reason = "failed", f"signoff sim printed no line for this run (exit {rc}: {last})"
    elif said[0] == "failed" and not seed:
        status, reason = "failed", said[1]
    else:
        logged = log_figures(path)
        figures = {k: logged.get(k, v) for k, v in said[1].items()} if not seed else \
            {k: v for k, v in logged.items() if k in want}
        cond = deck_conditions(path)
        absent = [k for k in want if k not in figures]
        bad = [k for k, v in figures.items() if not math.isfinite(v)]
        if cond is None:
            status, reason = "failed", f"no run.sp with signoff's conditions line in {folder}"
        elif (cond[0], cond[1], cond[2], cond[3]) != (c["process"], {c["passives"]}, c["temp_c"], c["vdd"]):
            status, reason = "failed", (f"the run was at {cond[0]}, {'/'.join(sorted(cond[1]))}, {cond[2]:g} C, "
                                        f"{cond[3]:g} V, not at the crossing")
        elif absent:
            status, reason = "failed", "no figure " + ", ".join(absent) + (f" ({said[1]})" if seed and said[0] == "failed" else "")
        elif bad:
            status, reason = "failed", "not a number: " + ", ".join(bad)
        elif bench in EXTRACTED and took != EXTRACTED[bench]:
            status, reason = "failed", f"the run took {took}, not {EXTRACTED[bench]}"
    names = list(figures) + [k for k in want if k not in figures]
    return [{**base, "figure": k, "value": figures.get(k), "leaves": took, "status": status, "reason": reason[:200]}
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
        pick = min if end == "min" else max
        w = pick(ok, key=lambda r: r["value"])
        lo, hi = min(r["value"] for r in ok), max(r["value"] for r in ok)
        seeded = [r for r in ok if r["seed"]]
        text = (f"{bench}.{figure} ({what}): worst {w['value']:.4g}{u} at {where(by[w['corner']])}"
                + (f", seed {w['seed']}" if w["seed"] else "") + f"; {lo:.4g} to {hi:.4g}{u} over {len(ok)} runs")
        if seeded:
            nominal = [r for r in ok if not r["seed"]]
            n = pick(nominal, key=lambda r: r["value"]) if nominal else None
            text += (f" ({len(nominal)} nominal, {len(seeded)} with {SEEDS} mismatch seeds a crossing"
                     + (f"; nominal worst {n['value']:.4g}{u} at {n['corner']}" if n else "") + ")")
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
        sys.exit(USAGE)
    cs = corners()
    state = source_state()
    before = inputs()
    started, t0 = datetime.datetime.now(datetime.timezone.utc), time.time()
    commands, rows = [], []
    for config, tag, samples, benches in RUNS:
        for vdd in sorted({c["vdd"] for c in cs}):
            at = [c for c in cs if c["vdd"] == vdd]
            out = f"{OUT}/{tag}_{vdd * 100:.0f}"
            text, rc, lines = sim(config, list(benches), [c["corner"] for c in at], vdd, out, samples)
            last = next((ln.strip() for ln in reversed(lines) if ln.strip()), "no output")[:160]
            commands += [text, f"  exit {rc} (not the judge): {last}"]
            for bench, want in benches.items():
                for c in at:
                    for seed in [None, *range(1, samples + 1)]:
                        rows += judge(out, bench, c, want, lines, rc, last, seed)
    took = time.time() - t0
    after = inputs()
    changed = sorted(k for k in set(before) | set(after) if before.get(k) != after.get(k))
    if changed:
        why = ("inputs changed while the crossings ran (rerun make crossings): " + ", ".join(changed))[:200]
        print(f"crossings: {why}", flush=True)
        for r in rows:
            r["status"], r["reason"] = "failed", (why if r["status"] == "ok" else f"{r['reason']}; {why}")[:200]
    order = {c["corner"]: i for i, c in enumerate(cs)}
    bench_order = [b for _, _, _, benches in RUNS for b in benches]
    rows.sort(key=lambda r: (bench_order.index(r["bench"]), order[r["corner"]], r["seed"] or 0))
    lines = summary(rows, cs)
    n_runs = len({(r["bench"], r["corner"], r["seed"]) for r in rows})
    n_failed = len({(r["bench"], r["corner"], r["seed"]) for r in rows if r["status"] != "ok"})
    header = [
        f"{CSV_NAME}: the corner crossings (design review DR-21): slow MOS with bcs passives and fast MOS with wcs "
        "passives (rppd, MIM and HBT models together), each at -40 and 105 C and at 1.08 and 1.32 V; one row per bench, "
        "crossing and figure",
        f"made by: make crossings (python3 doc/results/crossings.py, JOBS={JOBS}), which ran:",
        *[f"  {c}" for c in commands],
        f"date: {started:%Y-%m-%d %H:%M} UTC, {took / 60:.1f} min",
        f"sources: {state}",
        f"corners: {CORNER_FILE}, included by {RESULTS}/crossings.toml (signoff/boumix.toml) and "
        f"{RESULTS}/crossings_core.toml (signoff/bmx_core.toml) and {RESULTS}/crossings_lobuf.toml "
        "(signoff/bmx_lobuf.toml); outside signoff/, so CI never runs them",
        "netlists: mix, iip3 and headroom on the whole mixer with all four drawn leaves (bmx_core, bmx_lobuf, bmx_sf, "
        "bmx_bias) extracted by the project (Magic, capacitance only); core and lobuf_block on their extracted block "
        "among the other blocks' schematics; lobuf_check and bias_sf_check on the schematics that their decks include. The leaves "
        "column says what each run's cells.spice held",
        f"seeds: headroom runs nominal (seed empty) and again with signoff's {SEEDS} fixed mismatch seeds at every "
        "crossing (seed 1 to 8); the other benches run nominal only",
        "kit: IHP SG13G2 sg13_lv MOS under $PDK_ROOT, ngspice through signoff sim",
        f"runs: {n_runs} (bench, crossing and seed), {n_runs - n_failed} ok, {n_failed} failed",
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
