"""The long transistor sweeps (make sweeps), each into one CSV here."""

import csv
import datetime
import math
import os
import re
import shlex
import subprocess
import sys
import time

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
sys.path.insert(0, ROOT)
from measure.sweep_post import fft_window  # noqa: E402

CONFIG = "signoff/boumix.toml"
OUT = "build/sweeps"
RESULTS = "doc/results"
JOBS = int(os.environ.get("JOBS", "3"))
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
ALO_0DBM = 0.6325           # the fixture's alo: 0 dBm per side into the buffer's 50 ohm
F_LO = 900e6
R_LOAD = 2000.0             # the IF load, differential
SOURCES = ["benches", "model", "netlist", "xschem", "layout", "signoff", "doc/results/sweeps.py", "Makefile"]


def alo(p_dbm):
    """The LO source's open-circuit amplitude for p_dbm per side into 50 ohm: 0.6325 V * 10^(P/20)."""
    return float(f"{ALO_0DBM * 10 ** (p_dbm / 20):.6g}")


# --------------------------------------------------------------------------------------------
# Running signoff sim and reading its run folders
# --------------------------------------------------------------------------------------------

def sim(bench, out, corners, at=(), samples=None):
    """One `signoff sim` into out; returns (the command as text, exit code, its log's last line)."""
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners)]
    for name, values in at:
        cmd += ["--at", f"{name}=" + ",".join(f"{v:.6g}" for v in values)]
    if samples is not None:
        cmd += ["--samples", str(samples)]
    cmd += ["-j", str(JOBS), "--out", out]
    text = " ".join(shlex.quote(c) for c in cmd)
    os.makedirs(os.path.dirname(os.path.join(ROOT, out)), exist_ok=True)
    log = os.path.join(ROOT, out + ".log")
    print(f"sweeps: {text}", flush=True)
    t0 = time.time()
    with open(log, "w") as fh:
        rc = subprocess.call(cmd, cwd=ROOT, stdout=fh, stderr=subprocess.STDOUT)
    lines = [ln.strip() for ln in open(log, errors="replace") if ln.strip()]
    last = lines[-1] if lines else "no output"
    print(f"sweeps: exit {rc} after {time.time() - t0:.0f} s: {last}", flush=True)
    return text, rc, last


def name_values(path):
    """{name: float} from the 'name = number' lines of a log, or {} when it is missing."""
    found = {}
    if not os.path.isfile(path):
        return found
    for line in open(path, errors="replace"):
        m = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m:
            try:
                found[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    return found


def runs(out, bench):
    """Every run folder of bench under out: its corner, supply, temperature, seed, overridden
    parameters, figures (deck and post), the core's netlist, and its status and reason."""
    top = os.path.join(ROOT, out, "spec", bench)
    found = []
    if not os.path.isdir(top):
        return found
    for name in sorted(os.listdir(top)):
        d = os.path.join(top, name)
        deck = os.path.join(d, "run.sp")
        if not os.path.isfile(deck):
            continue
        lines = open(deck, errors="replace").read().splitlines()
        # the folder is named CORNER or CORNER_<parameters> (CORNER_sample_N); the deck's first line gives
        # the process, supply and temperature the run had
        corner = max((c for c in CORNERS if name == c or name.startswith(c + "_")), key=len, default="?")
        m = re.match(r"\* run at (\w+), ([0-9.]+) V, (-?[0-9.]+) C", lines[0])
        r = {"folder": os.path.relpath(d, ROOT), "corner": corner, "process": m.group(1) if m else "?",
             "vdd": float(m.group(2)) if m else math.nan, "temp_c": float(m.group(3)) if m else math.nan}
        seed = [re.search(r"seed=(\d+)", ln) for ln in lines if ln.startswith(".option")]
        r["seed"] = int(seed[0].group(1)) if seed and seed[0] else None
        r["mismatch"] = any("_mismatch" in ln for ln in lines if ln.startswith(".lib"))
        # signoff's own parameter lines after .endc: the values --at set
        tail = lines[max(i for i, ln in enumerate(lines) if ln.strip().lower() == ".endc"):]
        r["params"] = {k: float(v) for ln in tail if ln.startswith(".param ")
                       for k, v in re.findall(r"(\w+)=([-+0-9.eE]+)", ln) if not k.startswith("signoff_spare")}
        cells = os.path.join(d, "cells.spice")
        text = open(cells, errors="replace").read() if os.path.isfile(cells) else ""
        # signoff's header line: its own per-finger extraction, or the project's (layout/extract.tcl, fingers merged)
        r["core"] = ("extracted" if re.search(r"bmx_core, extracted by (Magic|the project)", text)
                     else "schematic" if ".subckt bmx_core" in text else "unknown")
        r["figures"] = {**name_values(os.path.join(d, "run.log")), **name_values(os.path.join(d, "post.log"))}
        r["status"], r["reason"] = "ok", ""
        errors = [ln.strip() for f in ("post.log", "run.log") if os.path.isfile(os.path.join(d, f))
                  for ln in open(os.path.join(d, f), errors="replace") if re.search(r"\berror\b", ln, re.I)]
        if not os.path.isfile(os.path.join(d, "post.log")) and os.path.isfile(os.path.join(d, "post.log.cmd")):
            errors.append("the post wrote no log")
        if errors:
            r["status"], r["reason"] = "failed", errors[-1][:200]
        found.append(r)
    return found


def pick(found, corner, **params):
    """The one run at corner whose overridden parameters match params (relative 1e-6)."""
    hits = [r for r in found if r["corner"] == corner and all(
        k in r["params"] and math.isclose(r["params"][k], v, rel_tol=1e-6) for k, v in params.items())]
    return hits[0] if len(hits) == 1 else None


# --------------------------------------------------------------------------------------------
# CSV with its provenance
# --------------------------------------------------------------------------------------------

def git(*args):
    return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.strip()


def source_state():
    """The sources' git commit and branch, and any uncommitted change to them, as the sweeps start."""
    dirty = git("status", "--porcelain", "--", *SOURCES)
    return (f"sources: git commit {git('rev-parse', 'HEAD')} (branch {git('rev-parse', '--abbrev-ref', 'HEAD')})"
            + (", with uncommitted changes to: " + ", ".join(ln[3:] for ln in dirty.splitlines()) if dirty else
               ", no uncommitted changes to the sources"))


SOURCE_STATE = None


def provenance(name, what, commands, started, took):
    lines = [
        f"doc/results/{name}.csv: {what}",
        f"made by: python3 doc/results/sweeps.py {name} (make sweeps runs every sweep), which ran:",
        *[f"  {c}" for c in commands],
        f"date: {started:%Y-%m-%d %H:%M} UTC, {took / 60:.1f} min",
        SOURCE_STATE,
        "netlists: the whole mixer on transistors; bmx_core the drawn layout extracted by Magic (capacitance only; the",
        "  project's extraction, layout/extract.tcl and layout/fingers.py: each MOS's fingers as one multi-finger device;",
        "  the core column says what each run's cells.spice held), bmx_bias, bmx_lobuf and bmx_sf xschem schematics",
        "kit: IHP SG13G2 sg13_lv MOS under $PDK_ROOT, ngspice through signoff sim; corners of signoff/boumix.limits.toml",
    ]
    return lines


def write_csv(name, header_lines, columns, rows):
    path = os.path.join(ROOT, RESULTS, f"{name}.csv")
    with open(path, "w", newline="") as fh:
        for line in header_lines:
            fh.write(f"# {line}\n")
        w = csv.writer(fh, lineterminator="\n")
        w.writerow(columns)
        for row in rows:
            w.writerow(["" if row.get(c) is None else fmt(row.get(c)) for c in columns])
    print(f"sweeps: wrote {os.path.relpath(path, ROOT)} ({len(rows)} rows)", flush=True)


def fmt(x):
    if isinstance(x, float):
        return "" if math.isnan(x) else f"{x:.6g}"
    return str(x)


def point(run, want, missing_reason):
    """A CSV row's common part from a run folder (or its absence), with the figures in want."""
    if run is None:
        return {"status": "missing", "reason": missing_reason, **{k: None for k in want}}
    row = {"vdd": run["vdd"], "temp_c": run["temp_c"], "core": run["core"], "status": run["status"],
           "reason": run["reason"], "run": run["folder"]}
    absent = [k for k in want if k not in run["figures"]]
    for k in want:
        row[k] = run["figures"].get(k)
    if row["status"] == "ok" and absent:
        row["status"], row["reason"] = "failed", "no figure " + ", ".join(absent)
    if row["status"] == "ok" and run["core"] != "extracted":
        row["status"], row["reason"] = "failed", f"the core was {run['core']}, not the extracted layout"
    return row


def missing_text(rc, last):
    return f"no run folder for this point (signoff sim exit {rc}: {last})"[:200]


# --------------------------------------------------------------------------------------------
# The sweeps
# --------------------------------------------------------------------------------------------

PRF = [-30, -20, -15, -10]
PLO = [-6, -3, 0, 3, 6]
FIF_MHZ = [10, 30, 50, 100, 150, 200, 250, 300]
PLO_IIP3 = [-6, -3, 0, 3, 6]


def sweep_rf_power():
    out = f"{OUT}/rf_power"
    cmd, rc, last = sim("sw_mix", out, CORNERS, at=[("prf", PRF)])
    found = runs(out, "sw_mix")
    want = ["cg_db", "cg_ifc_db", "a_if_mv", "a_g_mv"]
    rows = []
    for corner in CORNERS:
        ref = pick(found, corner, prf=-30)
        for prf in PRF:
            row = {"corner": corner, "prf_dbm": prf, **point(pick(found, corner, prf=prf), want, missing_text(rc, last))}
            base = point(ref, ["cg_db"], "")
            if row["status"] == "ok" and base["status"] == "ok":
                row["compression_db"] = base["cg_db"] - row["cg_db"]
            elif row["status"] == "ok":
                row["reason"] = "compression not computed: the -30 dBm point of this corner is " + base["status"]
            rows.append(row)
    return ("gain against RF power (1 GHz RF, LO 900 MHz at 0 dBm per side, IF 100 MHz); compression_db = "
            "cg_db at -30 dBm less cg_db at prf_dbm, positive when the gain drops",
            [cmd], ["corner", "vdd", "temp_c", "prf_dbm", "cg_db", "cg_ifc_db", "compression_db", "a_if_mv",
                    "a_g_mv", "core", "status", "reason", "run"], rows, [])


def sweep_offset():
    out = f"{OUT}/offset"
    cmd, rc, last = sim("lo_only", out, ["tt"], samples=30)
    # the samples only: each run with the kit's mismatch libraries, its seed signoff's fixed draw
    found = [r for r in runs(out, "lo_only") if r["corner"] == "tt" and r["mismatch"]]
    want = ["offset_mv", "offset_ifc_mv", "offset_drift_mv", "leak_dbm"]
    rows = []
    for k in range(1, 31):
        hit = [r for r in found if re.search(rf"_sample_{k}$", r["folder"])]
        row = {"sample": k, **point(hit[0] if len(hit) == 1 else None, want, missing_text(rc, last))}
        row["seed"] = hit[0]["seed"] if len(hit) == 1 else None
        rows.append(row)
    ok = [r for r in rows if r["status"] == "ok"]
    summary = []
    if ok:
        off = [r["offset_mv"] for r in ok]
        mean, sd = sum(off) / len(off), (sum((x - sum(off) / len(off)) ** 2 for x in off) / (len(off) - 1)) ** 0.5 if len(off) > 1 else math.nan
        worst = max(ok, key=lambda r: r["leak_dbm"])
        big = max(ok, key=lambda r: abs(r["offset_mv"]))
        summary = [f"summary over the {len(ok)} samples that ran (of 30): offset_mv mean {mean:.3f}, sigma {sd:.3f} "
                   f"(sample, n-1), mean - 3 sigma {mean - 3 * sd:.3f}, mean + 3 sigma {mean + 3 * sd:.3f}; "
                   f"largest |offset_mv| {big['offset_mv']:.3f} (sample {big['sample']}); "
                   f"worst leak_dbm {worst['leak_dbm']:.2f} (sample {worst['sample']})"]
    return ("IF DC offset (differential, at the buffer output and at the core's IF nodes, mV) and LO leakage into "
            "the 50 ohm RF port (dBm) at tt, one row per mismatch sample (lo_only; signoff's fixed seeds, the seed column "
            "is the run's .option seed)",
            [cmd], ["sample", "seed", "vdd", "temp_c", "offset_mv", "offset_ifc_mv", "offset_drift_mv", "leak_dbm", "core",
                    "status", "reason", "run"], rows, summary)


def tone_label(f_mhz, fa=100, fb=110, top=5):
    """The lowest-order product m*fa + n*fb (IF fundamentals), of order |m| + |n| <= top, that lands on f_mhz."""
    if f_mhz == 0:
        return "DC"
    best = None
    for m in range(-top, top + 1):
        for n in range(-top, top + 1):
            if abs(m) + abs(n) <= top and m * fa + n * fb == f_mhz and (best is None or abs(m) + abs(n) < abs(best[0]) + abs(best[1])):
                best = (m, n)
    if best is None:
        return ""
    m, n = best
    order = abs(m) + abs(n)
    terms = ""
    for k, f in ((m, "f1"), (n, "f2")):
        if k:
            term = f if abs(k) == 1 else f"{abs(k)}*{f}"
            terms += ("-" if k < 0 else "") + term if not terms else (" - " if k < 0 else " + ") + term
    if order == 1:
        return f"fundamental {terms}"
    if order in (3, 5) and m + n == 1:
        return f"IM{order} {terms}"
    return f"order {order} {terms}"


def sweep_tones():
    out = f"{OUT}/tones"
    twin = 200e-9
    cmd, rc, last = sim("sw_tones", out, ["tt"], at=[("twin", [twin])])
    run = pick(runs(out, "sw_tones"), "tt", twin=twin)
    freqs = list(range(0, 301, 10))
    names = ["out_dc_mv"] + [f"out_{f:03d}mhz_mv" for f in freqs[1:]]
    base = point(run, names + ["iip3_dbm"], missing_text(rc, last))
    rows = []
    for f, n in zip(freqs, names):
        a = base.get(n)
        row = {"f_mhz": f, "product": tone_label(f), "status": base["status"], "reason": base["reason"],
               "core": base.get("core"), "amplitude_mv": a}
        if a is not None and f > 0:
            row["dbm_2k"] = 10 * math.log10((a * 1e-3) ** 2 / 2 / R_LOAD / 1e-3) if a > 0 else None
        rows.append(row)
    summary = []
    if base["status"] == "ok":
        summary = [f"the same run's IIP3: {base['iip3_dbm']:.2f} dBm (worse side); run folder {base['run']}"]
    return ("the two-tone output spectrum at tt (1.2 V, 27 C): two -30 dBm tones at 1000 and 1010 MHz, LO 900 MHz at "
            "0 dBm per side; v(IFP) - v(IFN) into 2 kohm || 0.3 pF, FFT over 200 ns after 60 ns (10 MHz bins). "
            "f1, f2 = 100, 110 MHz at the IF. amplitude_mv is the differential peak (at 0 MHz the window's mean); "
            "dbm_2k the power it gives into the 2 kohm differential load",
            [cmd], ["f_mhz", "product", "amplitude_mv", "dbm_2k", "core", "status", "reason"], rows, summary)


def sweep_lo_power():
    out = f"{OUT}/lo_power"
    levels = {p: alo(p) for p in PLO}
    cmd, rc, last = sim("sw_mix", out, CORNERS, at=[("alo", list(levels.values()))])
    found = runs(out, "sw_mix")
    want = ["cg_db", "cg_ifc_db", "a_if_mv", "power_mw"]
    rows = [{"corner": c, "plo_dbm": p, "alo_v": a, **point(pick(found, c, alo=a), want, missing_text(rc, last))}
            for c in CORNERS for p, a in levels.items()]
    return ("conversion gain against LO power per side into 50 ohm (alo = 0.6325 V * 10^(P/20) open circuit behind "
            "50 ohm); RF 1 GHz at -30 dBm, LO 900 MHz, IF 100 MHz; power_mw from the supply (the LO sources' "
            "power not included)",
            [cmd], ["corner", "vdd", "temp_c", "plo_dbm", "alo_v", "cg_db", "cg_ifc_db", "a_if_mv", "power_mw",
                    "core", "status", "reason", "run"], rows, [])


def sweep_if_freq():
    out = f"{OUT}/if_freq"
    groups = {}
    for f in FIF_MHZ:
        w = fft_window([f * 1e6, F_LO + f * 1e6, F_LO])
        groups.setdefault(round(w * 1e12), []).append(f)
    commands, found, misses = [], [], {}
    for w_ps, fs in sorted(groups.items()):
        sub = f"{out}/window_{w_ps // 1000}ns"
        cmd, rc, last = sim("sw_mix", sub, CORNERS, at=[("fif", [f * 1e6 for f in fs]), ("twin", [w_ps * 1e-12])])
        commands.append(cmd)
        found += runs(sub, "sw_mix")
        misses.update({f: missing_text(rc, last) for f in fs})
    want = ["cg_db", "cg_ifc_db", "a_if_mv"]
    rows = []
    for c in CORNERS:
        for f in FIF_MHZ:
            w = fft_window([f * 1e6, F_LO + f * 1e6, F_LO])
            rows.append({"corner": c, "f_if_mhz": f, "f_rf_mhz": 900 + f, "window_ns": round(w * 1e9, 3),
                         **point(pick(found, c, fif=f * 1e6), want, misses[f])})
    return ("conversion gain against IF frequency: LO 900 MHz at 0 dBm per side, RF = LO + IF at -30 dBm; each point "
            "read at its own IF over window_ns after 60 ns of settling (whole periods of IF, RF, LO and the 5 ps step)",
            commands, ["corner", "vdd", "temp_c", "f_if_mhz", "f_rf_mhz", "window_ns", "cg_db", "cg_ifc_db", "a_if_mv",
                       "core", "status", "reason", "run"], rows, [])


def sweep_iip3_lo():
    out = f"{OUT}/iip3_lo"
    levels = {p: alo(p) for p in PLO_IIP3}
    cmd, rc, last = sim("sw_iip3", out, CORNERS, at=[("alo", list(levels.values()))])
    found = runs(out, "sw_iip3")
    want = ["iip3_dbm", "iip3_low_dbm", "iip3_high_dbm", "a_fund_low_mv", "a_im3_low_mv"]
    rows = [{"corner": c, "plo_dbm": p, "alo_v": a, **point(pick(found, c, alo=a), want, missing_text(rc, last))}
            for c in CORNERS for p, a in levels.items()]
    return ("IIP3 against LO power per side (alo = 0.6325 V * 10^(P/20)): two -30 dBm tones at 1000 and 1010 MHz, "
            "fundamentals at 100 and 110 MHz, IM3 at 90 and 120 MHz, FFT over 100 ns after 60 ns; iip3_dbm the worse side",
            [cmd], ["corner", "vdd", "temp_c", "plo_dbm", "alo_v", "iip3_dbm", "iip3_low_dbm", "iip3_high_dbm",
                    "a_fund_low_mv", "a_im3_low_mv", "core", "status", "reason", "run"], rows, [])


SWEEPS = {
    "rf_power": sweep_rf_power,
    "offset": sweep_offset,
    "tones": sweep_tones,
    "lo_power": sweep_lo_power,
    "if_freq": sweep_if_freq,
    "iip3_lo": sweep_iip3_lo,
}


def main(names):
    unknown = [n for n in names if n not in SWEEPS]
    if unknown:
        sys.exit(f"sweeps: no sweep {', '.join(unknown)}; the sweeps are {', '.join(SWEEPS)}")
    os.makedirs(os.path.join(ROOT, RESULTS), exist_ok=True)
    global SOURCE_STATE
    SOURCE_STATE = source_state()
    t_all = time.time()
    for name in names or list(SWEEPS):
        started, t0 = datetime.datetime.now(datetime.timezone.utc), time.time()
        what, commands, columns, rows, summary = SWEEPS[name]()
        header = provenance(name, what, commands, started, time.time() - t0) + summary
        header.append("status: ok, failed (the run's reason) or missing (no run for the point)")
        write_csv(name, header, columns, rows)
    print(f"sweeps: done in {(time.time() - t_all) / 60:.1f} min", flush=True)


if __name__ == "__main__":
    main(sys.argv[1:])
