"""Figures of the system benches from the tables their decks write."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from measure import measure  # noqa: E402

F_LO, F_RF, F_IF = 900e6, 1e9, 100e6
SETTLE, WINDOW = 60e-9, 20e-9          # two whole IF periods after the coupling corners settle
K_BOLTZMANN = 1.380649e-23

GM = "@n.xdut.xcore.xgm.xm_gm.nsg13_lv_nmos"
SWP = "@n.xdut.xcore.xsw.xm_swp.nsg13_lv_nmos"
SWN = "@n.xdut.xcore.xsw.xm_swn.nsg13_lv_nmos"
REPLICA_F, REPLICA_S2 = "@n.xdut.xlobuf.xm_f.nsg13_lv_nmos", "@n.xdut.xlobuf.xm_s2.nsg13_lv_nmos"
SINKS = ("@n.xdut.xsfp.xm_sk.nsg13_lv_nmos", "@n.xdut.xsfn.xm_sk.nsg13_lv_nmos")
SINK_COLUMNS = [f"{sk}[{q}]" for sk in SINKS for q in ("vds", "vdss")]


def sink_margin(d, w):
    """The follower sinks' V_DS - V_dsat, least of both sides over the window (DR-13)."""
    return float(min(np.min(d[f"{sk}[vds]"][w] - d[f"{sk}[vdss]"][w]) for sk in SINKS))


def say(name, value):
    if not math.isfinite(value):
        raise measure.MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def table(name, columns):
    return measure.read_wrdata(os.path.join(os.environ.get("SIGNOFF_DIR", "."), name), columns)


def in_window(t, t_start=SETTLE, t_window=WINDOW):
    return (t >= t_start - 1e-15) & (t < t_start + t_window - 1e-15)


def mix():
    """The whole mixer, nets only: runs on the drawn core's extracted netlist as on the schematic."""
    names = ["v(ifp)", "v(ifn)", "v(xdut.ifp_c)", "v(xdut.ifn_c)", "v(xdut.xcore.g)", "v(xdut.xcore.tail)"] + SINK_COLUMNS
    d = table("mix.dat", names)
    t = d["time"]
    v_if = d["v(ifp)"] - d["v(ifn)"]
    v_ifc = d["v(xdut.ifp_c)"] - d["v(xdut.ifn_c)"]
    g = d["v(xdut.xcore.g)"]
    say("cg_db", measure.conversion_gain_db(t, v_if, g, F_IF, F_RF, SETTLE, WINDOW))
    say("cg_ifc_db", measure.conversion_gain_db(t, v_ifc, g, F_IF, F_RF, SETTLE, WINDOW))
    w = in_window(t)
    tail = d["v(xdut.xcore.tail)"][w]
    say("tail_min", float(tail.min()))
    say("tail_on", float(tail.max()))
    say("sink_vds_margin", sink_margin(d, w))
    ifc = d["v(xdut.ifp_c)"][w]
    say("ifc_swing", float(np.max(np.abs(ifc - ifc.mean()))))
    say("ifc_trough", float(ifc.min()))
    # the IF spectrum's main tones at the buffer output, differential, in mV peak
    for f, label in ((F_IF, "if"), (F_LO, "lo"), (F_RF, "rf"), (2 * F_LO, "lo2"), (F_LO + F_RF, "sum")):
        say(f"tone_{label}_{f / 1e6:.0f}mhz_mv", 1e3 * measure.tone(t, v_if, f, SETTLE, WINDOW))
    # the LO fundamental on the core's IF node, per side (DR-16)
    say("ifc_lo_mv", 1e3 * measure.tone(t, d["v(xdut.ifp_c)"], F_LO, SETTLE, WINDOW))


def headroom():
    """mix's conditions, the figures inside the core's devices: on the extracted core (its devices keep the
    schematic's names, layout/fingers.py) as on the schematic."""
    names = ["v(ifp)", "v(ifn)", "v(xdut.ifp_c)", "v(xdut.ifn_c)", "v(xdut.xcore.g)", "v(xdut.xcore.tail)",
             f"{GM}[ids]", f"{GM}[vds]", f"{GM}[vdss]",
             f"{SWP}[ids]", f"{SWP}[vds]", f"{SWP}[vgt]", f"{SWN}[ids]", f"{SWN}[vds]", f"{SWN}[vgt]",
             f"{REPLICA_F}[ids]", f"{REPLICA_S2}[ids]", "v(xdut.xlobuf.vrt)"]
    d = table("headroom.dat", names)
    t = d["time"]
    say("cg_db", measure.conversion_gain_db(t, d["v(ifp)"] - d["v(ifn)"], d["v(xdut.xcore.g)"], F_IF, F_RF, SETTLE, WINDOW))
    w = in_window(t)
    i_d = d[f"{GM}[ids]"][w]
    say("id_ma", 1e3 * float(np.mean(i_d)))
    # what the switches carry between them: I_D less the bleeder's current
    say("i_sw_ma", 1e3 * float(np.mean(d[f"{SWP}[ids]"][w] + d[f"{SWN}[ids]"][w])))
    tail = d["v(xdut.xcore.tail)"][w]
    say("tail_min", float(tail.min()))
    # M_GM's V_DS - V_dsat, least over the window: at the LO crossings, where TAIL dips
    say("gm_vds_margin", float(np.min(d[f"{GM}[vds]"][w] - d[f"{GM}[vdss]"][w])))
    # the conducting switch (more than half of I_D) at its least V_DS - V_ov: at the IF trough
    margins = []
    for sw in (SWP, SWN):
        on = d[f"{sw}[ids]"][w] > 0.5 * np.mean(i_d)
        margins.append(np.min((d[f"{sw}[vds]"][w] - d[f"{sw}[vgt]"][w])[on]))
    say("sw_vds_ov", float(min(margins)))
    ifc = d["v(xdut.ifp_c)"][w]
    say("ifc_swing", float(np.max(np.abs(ifc - ifc.mean()))))
    say("ifc_trough", float(ifc.min()))
    # the switch replica's follower: its share of the branch that M_S2 sinks (DR-17), and the level it holds
    i_f, i_s2 = float(np.mean(d[f"{REPLICA_F}[ids]"][w])), float(np.mean(d[f"{REPLICA_S2}[ids]"][w]))
    if not i_s2 > 0:
        raise measure.MeasureError(f"the replica's sink M_S2 carries {i_s2:.3g} A")
    say("replica_share", i_f / i_s2)
    say("i_f_ua", 1e6 * i_f)
    say("vrt", float(np.mean(d["v(xdut.xlobuf.vrt)"][w])))


def iip3():
    d = table("iip3.dat", ["v(ifp)", "v(ifn)", "v(xdut.ifp_c)"] + SINK_COLUMNS)
    t = d["time"]
    got = measure.two_tone_iip3(t, d["v(ifp)"] - d["v(ifn)"], 1000e6, 1010e6, F_LO, -30.0, SETTLE, 100e-9)
    for name in ("iip3_dbm", "iip3_low_dbm", "iip3_high_dbm"):
        say(name, got[name])
    w = in_window(t, SETTLE, 100e-9)
    ifc = d["v(xdut.ifp_c)"][w]
    say("ifc_swing", float(np.max(np.abs(ifc - ifc.mean()))))
    say("ifc_trough", float(ifc.min()))
    say("sink_vds_margin", sink_margin(d, w))


def lo_only():
    """LO alone: the run's last two IF periods, at least five of the followers' coupling time constants on."""
    d = table("lo_only.dat", ["v(ifp)", "v(ifn)", "v(rf)", "v(xdut.ifp_c)", "v(xdut.ifn_c)"])
    t = d["time"]
    t0 = measure.last_window(t, WINDOW)
    # the longer R_AC x C_AC at the corner and seed, as the deck found it (DR-20)
    tau = noise_line("lo_only_tau.txt", "tau")
    if not (tau > 0 and t0 >= 5 * tau * (1 - 1e-9)):
        raise measure.MeasureError(f"the window starts at {t0:.4g} s, not five coupling time constants ({tau:.4g} s) on")
    say("tau_ns", 1e9 * tau)
    say("read_taus", t0 / tau)
    # the RF source is 0 V behind 50 ohm: v(rf) is across the 50 ohm, P = V^2/(2*50)
    v_lo = measure.tone(t, d["v(rf)"], F_LO, t0, WINDOW)
    if v_lo <= 0:
        raise measure.MeasureError("no 900 MHz component on the RF port: the LO does not reach the mixer")
    say("leak_dbm", 10 * math.log10(v_lo ** 2 / (2 * 50) / 1e-3))
    # differential IF DC offset, and its drift: the second IF period's mean less the first's
    offset, drift = measure.mean_and_drift(t, d["v(ifp)"] - d["v(ifn)"], F_IF, t0, WINDOW)
    say("offset_mv", 1e3 * offset)
    say("offset_drift_mv", 1e3 * drift)
    offset_ifc, _ = measure.mean_and_drift(t, d["v(xdut.ifp_c)"] - d["v(xdut.ifn_c)"], F_IF, t0, WINDOW)
    say("offset_ifc_mv", 1e3 * offset_ifc)


def core():
    """The drawn core alone (benches/core.sp): its gain at its own IF nodes, the row core_cg."""
    d = table("core.dat", ["v(ifp)", "v(ifn)", "v(ifp_c)", "v(ifn_c)", "v(xcore.g)", "v(xcore.tail)"])
    t = d["time"]
    g = d["v(xcore.g)"]
    say("cg_ifc_db", measure.conversion_gain_db(t, d["v(ifp_c)"] - d["v(ifn_c)"], g, F_IF, F_RF, SETTLE, WINDOW))
    say("cg_db", measure.conversion_gain_db(t, d["v(ifp)"] - d["v(ifn)"], g, F_IF, F_RF, SETTLE, WINDOW))
    w = in_window(t)
    tail = d["v(xcore.tail)"][w]
    say("tail_min", float(tail.min()))
    say("tail_on", float(tail.max()))
    ifc = d["v(ifp_c)"][w]
    say("ifc_swing", float(np.max(np.abs(ifc - ifc.mean()))))
    say("ifc_trough", float(ifc.min()))


def densities(name):
    """{device: output noise density squared (V^2/Hz)} from ngspice's 'print all' after a one-point .noise
    with a summary, keeping each device's total (its parts, named total_part, are dropped), and the total."""
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)
    if not os.path.isfile(path):
        raise measure.MeasureError(f"{path}: no noise table")
    found = {}
    for line in open(path, encoding="ascii", errors="replace"):
        if " = " not in line:
            continue
        key, value = line.rsplit(" = ", 1)
        try:
            found[key.strip()] = float(value)
        except ValueError:
            raise measure.MeasureError(f"{name}: unparsed line {line.strip()!r}") from None
    if "onoise_spectrum" not in found:
        raise measure.MeasureError(f"{name}: no onoise_spectrum")
    devices = {key[len("onoise_"):]: value ** 2 for key, value in found.items()
               if key.startswith("onoise_") and key != "onoise_spectrum"
               and not any(key.startswith(other + "_") for other in found if other != key)}
    total = found["onoise_spectrum"] ** 2
    if not math.isclose(sum(devices.values()), total, rel_tol=0.01):
        raise measure.MeasureError(f"{name}: the devices' noise adds up to {sum(devices.values()):.4g}, not {total:.4g} V^2/Hz")
    return devices, total


def noise_line(name, key):
    """One value of a table of name = value lines (a noise density in V/sqrt(Hz), or an operating point), by its whole name."""
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)
    if not os.path.isfile(path):
        raise measure.MeasureError(f"{path}: no noise table")
    for line in open(path, encoding="ascii", errors="replace"):
        if line.rsplit(" = ", 1)[0].strip() == key:
            return float(line.rsplit(" = ", 1)[1])
    raise measure.MeasureError(f"{name}: no line {key!r}")


BLEEDER = ("n.xdut.xcore.xbl.",)
RF_SIDE = ("rrf", "n.xdut.xcore.xgm.", "r.xdut.xcore.xgm.") + BLEEDER   # the 50 ohm source, R_B, C_C, M_GM, M_BL
LO_CHAIN = ("n.xdut.xcore.xsw.", "r.xdut.xcore.xsw.", "n.xdut.xlobuf.", "r.xdut.xlobuf.", "rlop", "rlon")
BENCH_LOAD = ("rifl",)                                            # the IF load is the next stage's


def nf():
    rf, _ = densities("nf_rf.txt")
    source = rf.get("rrf")
    if not source:
        raise measure.MeasureError("nf_rf.txt: the 50 ohm source makes no noise at IFP_C")
    # rppd must make noise, or the estimate reads low: R_B and the loads are rppd
    for rppd in ("n.xdut.xcore.xgm.xr_b.nr1", "n.xdut.xcore.xload.xr_lp.nr1"):
        if not rf.get(rppd, 0.0) > 0.0:
            raise measure.MeasureError(f"nf_rf.txt: the rppd {rppd} makes no noise")
    f_rf = sum(v for k, v in rf.items() if k.startswith(RF_SIDE)) / source
    if not rf.get("n.xdut.xcore.xbl.xm_bl.nsg13_lv_pmos", 0.0) > 0.0:
        raise measure.MeasureError("nf_rf.txt: the bleeder M_BL makes no noise at IFP_C")
    f_bleeder = sum(v for k, v in rf.items() if k.startswith(BLEEDER)) / source
    gate, _ = densities("nf_gate.txt")
    s_rs_g = gate.get("rrf", 0.0)
    at_if, _ = densities("nf_if.txt")
    n_x = sum(v for k, v in at_if.items() if k.startswith(LO_CHAIN))
    n_lo = sum(v for k, v in at_if.items() if k.startswith(LO_CHAIN[2:]))
    n_if = sum(v for k, v in at_if.items() if not k.startswith(LO_CHAIN + RF_SIDE + BENCH_LOAD))
    sw = [f"{SWP}[ids]", f"{SWN}[ids]"]
    d = table("nf.dat", ["v(ifp)", "v(ifn)", "v(xdut.xcore.g)", f"{GM}[ids]"] + sw)
    t = d["time"]
    cg = 10 ** (measure.conversion_gain_db(t, d["v(ifp)"] - d["v(ifn)"], d["v(xdut.xcore.g)"], F_IF, F_RF, SETTLE, WINDOW) / 20)
    w = in_window(t)
    i_p, i_n = d[sw[0]][w], d[sw[1]][w]
    total = i_p + i_n
    s_x = float(np.mean((i_p > 0.1 * total) & (i_n > 0.1 * total)))
    nf_db = measure.nf_ssb_db(f_rf, n_if, s_x, n_x, cg, s_rs_g)
    factor = 10 ** (nf_db / 10)
    say("nf_ssb_db", nf_db)
    # M_GM's I_D at the noise analyses' DC point (LO at 0 V) beside the running average with the LO on
    say("id_op_ma", 1e3 * noise_line("nf_op.txt", GM + "[ids]"))
    say("id_avg_ma", 1e3 * float(np.mean(d[f"{GM}[ids]"][w])))
    say("f_rf_db", 10 * math.log10(f_rf))
    # the bleeder's part of F_rf (DR-28): its noise over the source's, and its share of F_rf
    say("f_bleeder", f_bleeder)
    say("share_bleeder_of_f_rf", f_bleeder / f_rf)
    say("n_if", n_if)
    say("s_x", s_x)
    say("n_x", n_x)
    say("nf_cg_db", 20 * math.log10(cg))
    say("s_rs_g", s_rs_g)
    # shares of the noise factor: the folded RF part, the IF side, the crossing (switches and LO chain)
    say("share_rf", (math.pi ** 2 / 4) * f_rf / factor)
    say("share_if", n_if / (cg ** 2 * s_rs_g) / factor)
    say("share_x", s_x * n_x / (cg ** 2 * s_rs_g) / factor)
    say("share_lo_chain", s_x * n_lo / (cg ** 2 * s_rs_g) / factor)
    # the IF node's response from R_L's own thermal noise current into it (its 1/f part left out):
    # |Z_IF(100 MHz)/Z_IF(1 MHz)|, and the single pole that gives it
    r_l = "onoise_n.xdut.xcore.xload.xr_lp.nr1_body thermal noise"
    low, high = noise_line("nf_pole_lo.txt", r_l), noise_line("nf_pole_if.txt", r_l)
    if not (low > 0 and 0 < high < low):
        raise measure.MeasureError("R_L's noise on IFP_C does not give the IF node's response")
    h_if = high / low
    say("h_if_db", 20 * math.log10(h_if))
    say("if_pole_mhz", F_IF / 1e6 / math.sqrt(1 / h_if ** 2 - 1))


def startup():
    """The whole mixer powered up from 0 V (benches/startup.sp): mix's gain, read as mix reads it, 60 to 80 ns after
    the LO and RF start, once the bias has settled; and where the switch replica's V_GB stood on the way."""
    d = table("startup.dat", ["v(vdd)", "v(ifp)", "v(ifn)", "v(xdut.xcore.g)", "v(xdut.xlobuf.v_gb)", "i(vdd)"])
    t = d["time"]
    t_ramp, t_on = noise_line("startup_times.txt", "t_ramp"), noise_line("startup_times.txt", "t_on")
    if not 0 < t_ramp < t_on < t[-1]:
        raise measure.MeasureError(f"the ramp ({t_ramp:.4g} s) and the start of LO and RF ({t_on:.4g} s) are not in the run")
    v_gb = d["v(xdut.xlobuf.v_gb)"]
    if not (abs(d["v(vdd)"][0]) < 1e-9 and abs(v_gb[0]) < 1e-6):
        raise measure.MeasureError(f"the run does not start from 0 V: VDD {d['v(vdd)'][0]:.3g} V, V_GB {v_gb[0]:.3g} V")
    say("vgb_start_v", float(v_gb[0]))
    say("vgb_ramp_end_v", float(np.interp(t_ramp, t, v_gb)))
    say("vgb_lo_on_v", float(np.interp(t_on, t, v_gb)))
    # the solver's own steps after the LO starts, interpolated linearly onto mix's 5 ps grid
    grid = t_on + np.arange(0.0, SETTLE + WINDOW + 2.5e-12, 5e-12)
    if grid[-1] > t[-1] * (1 + 1e-12):
        raise measure.MeasureError(f"the run ends at {t[-1]:.6g} s, before the window's end {grid[-1]:.6g} s")
    on = {name: np.interp(grid, t, d[name]) for name in ("v(ifp)", "v(ifn)", "v(xdut.xcore.g)", "i(vdd)")}
    tg = grid - t_on
    say("cg_db", measure.conversion_gain_db(tg, on["v(ifp)"] - on["v(ifn)"], on["v(xdut.xcore.g)"], F_IF, F_RF, SETTLE, WINDOW))
    w = in_window(tg)
    say("power_mw", -1e3 * float(np.mean(on["i(vdd)"][w])) * float(d["v(vdd)"][-1]))
    say("vgb_v", float(np.mean(np.interp(grid, t, v_gb)[w])))


BENCHES = {"mix": mix, "headroom": headroom, "iip3": iip3, "lo_only": lo_only, "nf": nf, "core": core, "startup": startup}

if __name__ == "__main__":
    measure.run_post(BENCHES, sys.argv, "post.py")
