"""The datasheet's gain-against-RF-power and corner plots from the CSVs in doc/results/."""
import csv
import os
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
RES = os.path.join(HERE, "results")
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
COLOURS = dict(zip(CORNERS, ["k", "tab:blue", "tab:red", "tab:cyan", "tab:orange"]))


def rows(name):
    path = os.path.join(RES, name)
    if not os.path.isfile(path):
        sys.exit(f"plots: {path} is missing (make sweeps writes it)")
    with open(path, newline="") as f:
        lines = [ln for ln in f if not ln.startswith("#")]
    recs = list(csv.DictReader(lines))
    if not recs:
        sys.exit(f"plots: {path} has no rows")
    return recs


def gain_vs_rf():
    model = rows("model_gain_vs_rf.csv")
    p1db = {r["corner"]: r for r in rows("model_p1db.csv")}
    tran = rows("rf_power.csv")
    skipped = sum(r["status"] != "ok" for r in model) + sum(r["status"] != "ok" for r in tran)
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=90)
    for c in CORNERS:
        m = [r for r in model if r["corner"] == c and r["status"] == "ok"]
        if m:
            x = [float(r["pin_dbm"]) for r in m]
            y = [float(r["gain_db"]) for r in m]
            ax.plot(x, y, color=COLOURS[c], label=f"{c} model")
            p = p1db.get(c, {}).get("p1db_dbm", "")
            if p:
                g0 = y[0]
                ax.plot([float(p)], [g0 - 1], marker="v", color=COLOURS[c], ms=8)
        t = [r for r in tran if r["corner"] == c and r["status"] == "ok"]
        if t:
            ax.plot([float(r["prf_dbm"]) for r in t], [float(r["cg_db"]) for r in t], "o", mfc="none",
                    color=COLOURS[c], label=f"{c} transistors")
    ax.set_xlabel("RF input power, available from 50 ohm (dBm)")
    ax.set_ylabel("conversion gain over v(G) (dB)")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7, ncol=2)
    ax.set_title("BOUMIX gain against RF power (triangles: the model's P1dB)", fontsize=9)
    fig.text(0.01, 0.01, "lines: model (doc/results/model_gain_vs_rf.csv); circles: transistors, extracted core "
             f"(doc/results/rf_power.csv){'; ' + str(skipped) + ' rows not ok left out' if skipped else ''}",
             fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(os.path.join(HERE, "gain_vs_rf.png"))


def corners():
    recs = rows("corners.csv")
    ok = [r for r in recs if r["status"] == "ok"]
    labels = [f"{r['corner']}\n{r['vdd']} V" for r in ok]
    fig, ax = plt.subplots(figsize=(7.2, 3.8), dpi=90)
    x = range(len(ok))
    ax.bar([i - 0.2 for i in x], [float(r["cg_db"]) for r in ok], 0.4, label="gain, extracted core (dB)")
    ax.bar([i + 0.2 for i in x], [float(r["nf_ssb_db"]) for r in ok], 0.4,
           label="SSB NF estimate, core's schematic (dB)")
    ax.axhline(8, color="tab:blue", ls="--", lw=0.8)
    ax.axhline(14, color="tab:orange", ls="--", lw=0.8)
    ax.set_xticks(list(x))
    ax.set_xticklabels(labels, fontsize=7)
    ax.set_ylabel("dB")
    ax.legend(fontsize=7, loc="lower right")
    ax.set_title("BOUMIX gain and noise over the corners (dashed: the limits, 8 dB gain, 14 dB NF)", fontsize=9)
    with open(os.path.join(RES, "corners.csv")) as f:
        source = f.readline().strip("# \n")
    fig.text(0.01, 0.01, "\n".join(textwrap.wrap(f"doc/results/corners.csv: {source}", 150)), fontsize=6)
    fig.tight_layout(rect=(0, 0.07, 1, 1))
    fig.savefig(os.path.join(HERE, "corners.png"))


if __name__ == "__main__":
    gain_vs_rf()
    corners()
    print("plots: wrote doc/gain_vs_rf.png, doc/corners.png")
