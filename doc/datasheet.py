"""doc/datasheet.md from its template and one CI run's build folder."""

import csv
import json
import os
import re
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from tables import worst  # noqa: E402  (doc/tables.py: the worst point of a row)
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

USAGE = "usage: python3 doc/datasheet.py RUN_LABEL [BUILD]"
OWN_VDD = {"tt": "1.2", "ss_cold": "1.08", "ss_hot": "1.08", "ff_cold": "1.32", "ff_hot": "1.32"}


class Missing(RuntimeError):
    pass


def read_figures(path):
    if not os.path.isfile(path):
        raise Missing(f"{path} is missing")
    out = {}
    with open(path) as f:
        for line in f:
            m = re.match(r"^\s*([A-Za-z_][\w\-]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
            if m:
                out[m.group(1)] = float(m.group(2))
    return out


def run_dir(spec, bench, corner, vdd=None):
    name = corner if vdd is None else f"{corner}_vdd_{vdd}"
    folder = os.path.join(spec, bench, name)
    log = "command.log" if bench == "model" else "post.log"
    return read_figures(os.path.join(folder, log))


def values(spec):
    path = os.path.join(spec, "values.csv")
    if not os.path.isfile(path):
        raise Missing(f"{path} is missing")
    table = {}
    with open(path, newline="") as f:
        for rec in csv.DictReader(f):
            table.setdefault(rec["row"], []).append((rec["where"], float(rec["value"])))
    return table


def fig(d, key, path="", fmt="{:.2f}"):
    if key not in d:
        raise Missing(f"{key} is not in {path or 'the run'}")
    return fmt.format(d[key])


def where(w):
    return w.replace(" vdd=", ", ").replace("1.08", "1.08 V").replace("1.32", "1.32 V")


def csv_rows(name):
    path = os.path.join(HERE, "results", name)
    if not os.path.isfile(path):
        raise Missing(f"{path} is missing (make sweeps writes it)")
    with open(path, newline="") as f:
        lines = [ln for ln in f if not ln.startswith("#")]
    return list(csv.DictReader(lines))


# rows that the corner crossings run (make crossings): bench and figure in doc/results/crossings.csv, its format
CROSSED = {"cg_corners": ("mix", "cg_db", "{:.2f} dB"), "iip3": ("iip3", "iip3_dbm", "{:.2f} dBm"),
           "iip3_design_target": ("iip3", "iip3_dbm", "{:.2f} dBm"),
           "headroom_sink": ("mix", "sink_vds_margin", "{:.3f} V"),
           "headroom_sink_two_tone": ("iip3", "sink_vds_margin", "{:.3f} V"),
           "core_cg": ("core", "cg_ifc_db", "{:.2f} dB"),
           "headroom_gm": ("headroom", "gm_vds_margin", "{:.3f} V"),
           "headroom_switch": ("headroom", "sw_vds_ov", "{:.3f} V"),
           "replica_share": ("headroom", "replica_share", "{:.3f}")}
# the mismatch rows: the same figures over the seeds that make crossings runs at every crossing
CROSSED_SEEDS = {"headroom_gm_mismatch": ("headroom", "gm_vds_margin", "{:.3f} V"),
                 "headroom_switch_mismatch": ("headroom", "sw_vds_ov", "{:.3f} V"),
                 "replica_share_mismatch": ("headroom", "replica_share", "{:.3f}")}
SEEDS = [str(k) for k in range(1, 9)]
ROW_FILES = ["signoff/boumix.limits.toml", "signoff/boumix.toml", "signoff/bmx_core.limits.toml",
             "signoff/bmx_lobuf.toml", "signoff/bmx_sf.toml", "signoff/bmx_bias.toml"]
# the drawn blocks: configuration, its one row, what the row reads, its format
DRAWN = [("bmx_core", "core_cg", "the core's gain at IFP_C, IFN_C", "{:.2f} dB"),
         ("bmx_lobuf", "lobuf_gm_headroom", "M_GM's V_DS - V_dsat at the LO crossing", "{:.3f} V"),
         ("bmx_sf", "sf_h_ac", "the input coupling's H_AC at 100 MHz", "{:.3f} dB"),
         ("bmx_bias", "bias_current", "the bias's current with IREF", "{:.3f} mA")]


def row_bounds():
    """{row: (min, max)} from the configurations that hold the rows."""
    out = {}
    for path in ROW_FILES:
        with open(os.path.join(HERE, "..", path), "rb") as fh:
            for r in tomllib.load(fh).get("spec", []):
                out[r["name"]] = (r.get("min"), r.get("max"))
    return out


def crossings():
    """{ROW: 'worst (where)'} over the eight crossings for each row of CROSSED, and the crossings' run, from
    doc/results/crossings.csv; every crossing of doc/results/crossings.corners.toml must be there and ok."""
    path = os.path.join(HERE, "results", "crossings.csv")
    if not os.path.isfile(path):
        raise Missing(f"{path} is missing (make crossings writes it)")
    with open(os.path.join(HERE, "results", "crossings.corners.toml"), "rb") as fh:
        names = [c["name"] for c in tomllib.load(fh)["corner"]]
    with open(path, newline="") as f:
        text = f.readlines()
    head = {m.group(1): m.group(2) for m in (re.match(r"^# (date|sources): (.*)$", ln.rstrip("\n")) for ln in text) if m}
    if set(head) != {"date", "sources"}:
        raise Missing(f"{path} names no date or sources in its header (make crossings writes them)")
    recs = list(csv.DictReader(ln for ln in text if not ln.startswith("#")))
    bounds = row_bounds()
    out = {"crossings_run": f"make crossings of {head['date']}, {head['sources']}"}
    for rows, seeds in ((CROSSED, [""]), (CROSSED_SEEDS, SEEDS)):
        for row, (bench, figure, fmt) in rows.items():
            pts = []
            for name in names:
                for seed in seeds:
                    hit = [r for r in recs if r.get("bench") == bench and r.get("figure") == figure
                           and r.get("corner") == name and r.get("seed", "") == seed]
                    at = f"{name}" + (f", seed {seed}" if seed else "")
                    if len(hit) != 1:
                        raise Missing(f"{path}: {len(hit)} rows of {bench} {figure} at {at}, not one (rerun make crossings)")
                    r = hit[0]
                    if r["status"] != "ok" or not r["value"]:
                        raise Missing(f"{path}: {bench} {figure} at {at} {r['status']}: {r['reason']} (rerun make crossings)")
                    pts.append((f"{r['process']}, {r['passives']}, {float(r['temp_c']):.0f} C, {float(r['vdd']):.2f} V"
                                + (f", seed {seed}" if seed else ""), float(r["value"])))
            lo, hi = bounds[row]
            w, x = worst(pts, "min" if lo is not None else "max")
            missed = (lo is not None and x < lo) or (hi is not None and x > hi)
            out[f"{row}_x"] = f"{fmt.format(x)} ({w})" + (" **missed**" if missed else "")
    return out


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit(USAGE)
    label = sys.argv[1]
    build = sys.argv[2] if len(sys.argv) == 3 else "build"
    spec = os.path.join(build, "signoff", "boumix", "spec")
    sch = os.path.join(build, "signoff", "boumix-schematic", "spec")
    v, vs = values(spec), values(sch)
    f = {"run": label}

    # every row: typical and worst, extracted and schematic where both were run
    rows = {"cg_typical": "min", "cg_corners": "min", "iip3": "min", "nf_ssb": "max", "lo_leakage": "max",
            "if_offset": "absmax", "startup": "min", "power": "max", "model_agreement": "absmax",
            "model_agreement_supply": "absmax",
            "p1db_stretch": "min", "nf_stretch": "max", "cg_model": "min", "headroom_gm": "min",
            "headroom_switch": "min", "headroom_sink": "min", "headroom_sink_two_tone": "min",
            "offset_settled": "absmax", "cg_design_target": "min", "iip3_design_target": "min",
            "headroom_switch_mismatch": "min", "headroom_gm_mismatch": "min", "replica_share": "min",
            "replica_share_mismatch": "min", "cg_tt_target": "min", "power_target": "max",
            "p1db_agreement": "absmax"}
    bounds = row_bounds()
    for r, how in rows.items():
        if r not in v:
            raise Missing(f"row {r} is not in {spec}/values.csv")
        fmt = "{:.3f}" if r.startswith(("headroom", "replica")) or r == "offset_settled" else "{:.2f}"
        w, x = worst(v[r], how)
        # the status from the row's own bound, read from the configuration that holds it
        lo, hi = bounds[r]
        values_r = [p[1] for p in v[r]]
        if r == "if_offset":
            values_r = [min(values_r), max(values_r)]
        ok = all((lo is None or y >= lo) and (hi is None or y <= hi) for y in values_r)
        f[f"{r}_status"] = "met" if ok else "**missed**"
        f[f"{r}_worst"] = fmt.format(x)
        f[f"{r}_where"] = where(w)
        tt = [p for p in v[r] if p[0] == "tt" or p[0].startswith("tt ")]
        f[f"{r}_tt"] = " / ".join(fmt.format(p[1]) for p in tt)
        if r in vs:
            w2, x2 = worst(vs[r], how)
            f[f"{r}_sch_worst"], f[f"{r}_sch_where"] = fmt.format(x2), where(w2)
    # the drawn core's own row, from its configuration's run
    vc = values(os.path.join(build, "signoff", "bmx_core", "spec"))
    if "core_cg" not in vc:
        raise Missing(f"row core_cg is not in {build}/signoff/bmx_core/spec/values.csv")
    w, x = worst(vc["core_cg"], "min")
    f["core_cg_status"] = "met" if all(p[1] >= 8 for p in vc["core_cg"]) else "**missed**"
    f.update(core_cg_worst=f"{x:.2f}", core_cg_where=where(w),
             core_cg_tt=" / ".join(f"{p[1]:.2f}" for p in vc["core_cg"] if p[0] == "tt" or p[0].startswith("tt ")))
    # the corner crossings (make crossings, outside CI): the worst of the rows whose benches they run
    f.update(crossings())
    f["if_offset_lo"] = f"{min(p[1] for p in v['if_offset']):.2f}"
    f["if_offset_hi"] = f"{max(p[1] for p in v['if_offset']):.2f}"

    # headroom split at 1.08 V, -40 C (ss_cold): mix (extracted core) and headroom (core's schematic)
    mx = run_dir(spec, "mix", "ss_cold", "1.08")
    hd = run_dir(spec, "headroom", "ss_cold", "1.08")
    i3 = run_dir(spec, "iip3", "ss_cold", "1.08")
    mean = mx["ifc_trough"] + mx["ifc_swing"]
    f.update(hr_load_drop=f"{1.08 - mean:.3f}", hr_if_mean=f"{mean:.3f}", hr_swing=f"{mx['ifc_swing']:.3f}",
             hr_lo=f"{mx['ifc_lo_mv'] / 1e3:.3f}", hr_trough=f"{mx['ifc_trough']:.3f}",
             hr_swing2=f"{i3['ifc_swing']:.3f}", hr_trough2=f"{i3['ifc_trough']:.3f}",
             hr_tail_on=f"{mx['tail_on']:.3f}", hr_tail_min=f"{hd['tail_min']:.3f}",
             hr_sw_vds=f"{mx['ifc_trough'] - mx['tail_on']:.3f}", hr_sw_margin=f"{hd['sw_vds_ov']:.3f}",
             hr_gm_vdsat=f"{hd['tail_min'] - hd['gm_vds_margin']:.3f}", hr_gm_margin=f"{hd['gm_vds_margin']:.3f}",
             hr_sink=f"{mx['sink_vds_margin']:.3f}", hr_sink2=f"{i3['sink_vds_margin']:.3f}",
             hr_id=f"{hd['id_ma']:.2f}")

    # the LO at the IF output (DR-16) and the IF node, every corner and supply end (mix, extracted core)
    lo_out, lo_ifc = [], []
    for c in CORNERS:
        for vdd in ("1.08", "1.32"):
            m = run_dir(spec, "mix", c, vdd)
            lo_out.append(m["tone_lo_900mhz_mv"])
            lo_ifc.append(m["ifc_lo_mv"])
    mt = run_dir(spec, "mix", "tt")
    f.update(lo_out_tt=f"{mt['tone_lo_900mhz_mv']:.0f}", lo_out_min=f"{min(lo_out):.0f}", lo_out_max=f"{max(lo_out):.0f}",
             lo_ifc_tt=f"{mt['ifc_lo_mv']:.0f}", lo_ifc_min=f"{min(lo_ifc):.0f}", lo_ifc_max=f"{max(lo_ifc):.0f}",
             if_tt=f"{mt['tone_if_100mhz_mv']:.1f}", rf_out_tt=f"{mt['tone_rf_1000mhz_mv']:.2f}",
             lo2_out_tt=f"{mt['tone_lo2_1800mhz_mv']:.2f}")
    # TAIL at the LO crossing at both supply ends of each corner (mix), and its spread over the supply
    tail_rows = []
    for c in CORNERS:
        lo_v, hi_v = run_dir(spec, "mix", c, "1.08")["tail_min"], run_dir(spec, "mix", c, "1.32")["tail_min"]
        tail_rows.append(f"| {c} | {lo_v:.3f} | {hi_v:.3f} | {1e3 * (hi_v - lo_v):.0f} |")
    f["tail_table"] = "\n".join(tail_rows)
    # figure of merit CG + IIP3 - NF - 10 log10(P / 1 mW): at tt (1.2 V), and the least over the corners and
    # supply ends, each term at the same point (mix, iip3, nf; power of mix at that point)
    import math
    foms = []
    for c in CORNERS:
        for vdd in ("1.08", "1.32"):
            m, i3_, n_ = run_dir(spec, "mix", c, vdd), run_dir(spec, "iip3", c, vdd), run_dir(spec, "nf", c, vdd)
            # mix prints its power from the deck (ngspice's own log), the rest from its post
            p_mw = read_figures(os.path.join(spec, "mix", f"{c}_vdd_{vdd}", "run.log")).get("power_mw")
            if p_mw is None:
                raise Missing(f"power_mw is not in the mix run.log of {c}, {vdd} V")
            foms.append((f"{c}, {vdd} V", m["cg_db"] + i3_["iip3_dbm"] - n_["nf_ssb_db"] - 10 * math.log10(p_mw),
                         m["cg_db"], i3_["iip3_dbm"], n_["nf_ssb_db"], p_mw))
    tt_lo, tt_hi = foms[0], foms[1]
    low = min(foms, key=lambda x: x[1])
    f.update(fom_tt=f"{tt_lo[1]:.1f} / {tt_hi[1]:.1f}",
             fom_tt_terms=f"{tt_lo[2]:.2f} dB, {tt_lo[3]:.2f} dBm, {tt_lo[4]:.2f} dB, {tt_lo[5]:.2f} mW at 1.08 V",
             fom_low=f"{low[1]:.1f}", fom_low_where=low[0],
             fom_low_terms=f"{low[2]:.2f} dB, {low[3]:.2f} dBm, {low[4]:.2f} dB, {low[5]:.2f} mW")
    nt = run_dir(spec, "nf", "tt", "1.08")
    f.update(nf_pole=f"{nt['if_pole_mhz']:.0f}", nf_hif=f"{nt['h_if_db']:.2f}", nf_share_lo=f"{100 * nt['share_lo_chain']:.0f}",
             nf_frf=f"{nt['f_rf_db']:.2f}", nf_bleeder=f"{100 * nt['share_bleeder_of_f_rf']:.0f}")

    # the model at each corner (its own supply) and its parameters at tt
    model_rows = []
    for c in CORNERS:
        m = run_dir(spec, "model", c)
        p1 = f"{m['p1db_dbm']:.1f}" if "p1db_dbm" in m else "not reached"
        # the transistors' P1dB: the model bench's run with p1db_sweep = 1 (the row p1db_agreement)
        sw = read_figures(os.path.join(spec, "model", f"{c}_p1db_sweep_1", "command.log"))
        pts = sorted(-float(k[len("circuit_gain_"):-len("dbm_db")]) for k in sw if k.startswith("circuit_gain_"))
        f["p1db_points"] = ", ".join(f"{p:g}" for p in pts) + " dBm"
        p1c = f"{sw['p1db_circuit_dbm']:.1f}" if "p1db_circuit_dbm" in sw else "not reached by -5 dBm"
        d1 = f"{sw['p1db_error_db']:+.2f}" if "p1db_error_db" in sw else "-"
        model_rows.append(
            f"| {c} ({OWN_VDD[c]} V) | {m['cg_model_db']:.2f} | {m['cg_circuit_db']:.2f} | {m['cg_error_db']:+.2f} | "
            f"{m['cg_gm_rl_db']:.2f} / {m['cg_eta_sw_db']:+.2f} / {m['cg_eta_tail_db']:+.2f} / {m['cg_h_if_db']:+.2f} / "
            f"{m['cg_a_out_db']:+.2f} | {p1} | {p1c} | {d1} | {m['iip3_model_dbm']:.1f} | {m['nf_model_db']:.1f} |")
    f["model_table"] = "\n".join(model_rows)
    mt_ = run_dir(spec, "model", "tt")
    for k in ("dc_iref_v", "dc_lop_v", "dc_ifp_v", "dc_vbn_v", "dc_vbg_v", "dc_vsfb_v"):
        f[k] = fig(mt_, k, "model tt", "{:.3f}")
    blocks = [("i_core_ma", "core (M_GM's current, from VDD through the loads and the bleeder)"), ("i_lobuf_ma", "LO buffer and switch replica"),
              ("i_followers_ma", "two IF followers"), ("i_bias_ma", "bias, with the 100 uA reference")]
    total = sum(mt_[k] for k, _ in blocks)
    f["power_blocks"] = "\n".join(f"| {name} | {mt_[k]:.2f} | {1.2 * mt_[k]:.2f} |" for k, name in blocks) + \
        f"\n| total | {total:.2f} | {1.2 * total:.2f} |"
    f.update(offset_model=fig(mt_, "offset_3sigma_mv", "model tt"), offset_mc=fig(mt_, "offset_mc_3sigma_mv", "model tt"),
             leak_model30=fig(mt_, "leak_worst30_dbm", "model tt", "{:.1f}"),
             leak_model999=fig(mt_, "leak_p999_dbm", "model tt", "{:.1f}"),
             gamma=fig(mt_, "param_gamma", "model tt"), eta=fig(mt_, "param_eta_sw", "model tt", "{:.3f}"),
             zif=fig(mt_, "param_zdiff_if_ohm", "model tt", "{:.0f}"), rl=fig(mt_, "param_rl_ohm", "model tt", "{:.0f}"),
             aout=fig(mt_, "param_a_out", "model tt", "{:.3f}"), gm=fig(mt_, "param_gm_rf_ms", "model tt", "{:.1f}"),
             gm_lo=fig(mt_, "param_gm_lo_ms", "model tt", "{:.1f}"), gs=fig(mt_, "param_gs_tail_ms", "model tt", "{:.1f}"),
             c_tail=fig(mt_, "param_c_tail_ff", "model tt", "{:.0f}"), c_ds=fig(mt_, "param_c_ds_off_ff", "model tt", "{:.0f}"),
             i_bl=fig(mt_, "param_i_bl_ma", "model tt", "{:.2f}"))

    # the drawn blocks: each one's configuration run (area, wiring, DRC, LVS, verdict, its own row)
    pending = open(os.path.join(HERE, "..", "signoff", "pending")).read()
    reports, lines, total = {}, [], 0.0
    for cell, row, what, fmt in DRAWN:
        rep = json.load(open(os.path.join(build, "signoff", cell, "report.json")))
        reports[cell] = rep
        area, wiring = rep["figures"][f"{cell}.area_um2"], rep["figures"][f"{cell}.wiring_fF"]
        total += area
        checks = rep["checks"]
        lvs = checks["lvs"]["status"]
        if lvs != "pass":
            lvs = f"{lvs}, pending ({cell}:lvs, tool)" if f"{cell}:lvs" in pending else f"**{lvs}**"
        vb = values(os.path.join(build, "signoff", cell, "spec"))
        if row not in vb:
            raise Missing(f"row {row} is not in {build}/signoff/{cell}/spec/values.csv")
        lo, hi = row_bounds()[row]
        w, x = worst(vb[row], "min" if lo is not None else "max")
        ok = all((lo is None or p[1] >= lo) and (hi is None or p[1] <= hi) for p in vb[row])
        bound = f">= {lo:g}" if lo is not None else f"<= {hi:g}"
        lines.append(f"| {cell} | {area:.0f} | {wiring:.0f} | {checks['drc']['status']} | {lvs} | {row}: {what}, "
                     f"{bound} | {fmt.format(x)} ({where(w)}) | {'met' if ok else '**missed**'} | {rep['verdict']} |")
        f[f"{cell}_verdict"] = rep["verdict"]
    f["drawn_table"] = "\n".join(lines)
    f["area_total"] = f"{total:.0f}"
    core = reports["bmx_core"]
    f["area"] = f"{core['figures']['bmx_core.area_um2']:.0f}"
    f["wiring"] = f"{core['figures']['bmx_core.wiring_fF']:.0f}"
    f["core_verdict"] = core["verdict"]
    bx = json.load(open(os.path.join(build, "signoff", "boumix", "report.json")))
    f["boumix_verdict"] = bx["verdict"]
    fl = []
    for cfg in (bx, core):
        for item in cfg["checks"]["faults"]["items"]:
            text = item["text"]
            if len(text) > 200:
                text = text[:text.rfind(";", 0, 200)] + " (and more; the run's report.json holds the whole)"
            fl.append(f"- `{item['name']}`: {text}")
    f["faults"] = "\n".join(fl)

    with open(os.path.join(HERE, "datasheet.in.md")) as t:
        text = t.read()
    missing = sorted(set(re.findall(r"\{(\w+)\}", text)) - set(k for k, x in f.items() if x is not None))
    if missing:
        raise Missing(f"the template names figures that the run does not give: {missing}")
    out = text.format_map(f)
    with open(os.path.join(HERE, "datasheet.md"), "w") as o:
        o.write(out)
    print("datasheet: wrote doc/datasheet.md")


if __name__ == "__main__":
    try:
        main()
    except (Missing, KeyError) as e:
        sys.exit(f"datasheet: {e}")
