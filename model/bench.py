"""The model's command bench: block runs at the corner, then the model's figures."""

import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
from measure import measure  # noqa: E402

F_LO, F_RF, F_IF = 900e6, 1e9, 100e6
ALO = 0.6325           # LO source, V peak open circuit behind 50 ohm: 0 dBm into the buffer's 50 ohm
DELTA = 5e-3           # the DC offset on G for the commutation runs, V
VOFS = 10e-3           # the DC step on LOGP for the leakage's mismatch sensitivity, V
I_INJ = 0.1e-3         # the IF current injected into the IF nodes, A peak a side (the -30 dBm signal gives ~0.4 mA)
SETTLE, WINDOW = 60e-9, 20e-9
K_BOLTZMANN = 1.380649e-23
P_SMALL_DBM = -40.0    # the small RF tone of the rf run (G swings about 6 mV)
RF_T0, RF_WINDOW = 16e-9, 10e-9     # rf run: whole periods of f_RF, f_LO and f_IF from 16 ns
P_CIRCUIT_DBM = (-30.0, -16.0, -14.0, -12.0, -10.0, -5.0)   # the transistors' P1dB sweep: 2 dB steps where it falls
GM_IDS = "@n.xcore.xgm.xm_gm.nsg13_lv_nmos[ids]"
A_FOLLOWER_V = (0.005, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.7, 0.8)   # IF amplitudes a side


def rf_amplitude(p_dbm):
    """The RF source's open-circuit amplitude behind 50 ohm for an available power, V peak."""
    return 2 * math.sqrt(2 * 50 * 1e-3 * 10 ** (p_dbm / 10))


A_RF_SMALL = rf_amplitude(P_SMALL_DBM)


class BenchError(RuntimeError):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set: the model bench runs under signoff (command bench)")
    return value


# ------------------------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------------------------

def head(title):
    return f"""* BOUMIX model bench: {title}
.include {env('SIGNOFF_HEADER')}
.include {env('SIGNOFF_NETLIST')}
vdd vdd 0 {{vdd}}
iref vdd iref 100u
.nodeset v(iref)=0.5 v(vbn)=0.5 v(vbg)=0.5 v(xbias.dm)=0.06 v(xbias.bc1)=0.12 v(xbias.bc2)=0.05
rrf rfs rf 50
rifl ifp ifn 2k
cifp ifp 0 0.3p
cifn ifn 0 0.3p
* each block's supply through its own ammeter (power by block); IREF's 100 uA counts to the bias
vab vdd vdd_b dc 0
vasf vdd vdd_sf dc 0
val vdd vdd_l dc 0
xbias  iref vbn vbg vsfb vbp vdd_b 0         bmx_bias
xsfp   ifp_c ifp vsfb vbn vdd_sf 0           bmx_sf
xsfn   ifn_c ifn vsfb vbn vdd_sf 0           bmx_sf
"""


LO_ON = f"""vlop lops 0 dc 0 sin(0 {ALO} {F_LO:.6g} 0 0 0)
vlon lons 0 dc 0 sin(0 {ALO} {F_LO:.6g} 0 0 180)
rlop lops lop 50
rlon lons lon 50
xlobuf lop lon logp logn vbn vdd_l 0         bmx_lobuf
"""

LO_REST = """rlop lop 0 50
rlon lon 0 50
xlobuf lop lon logp logn vbn vdd_l 0         bmx_lobuf
"""

# the core's VBG from the bias's VBG through a unity copy and an offset source (G follows VBG at DC);
# its supply through an ammeter
CORE_OFFSET = """ebg vbgx 0 vbg 0 1
vdv vbgc vbgx dc 0
vmeas vdd vddc dc 0
xcore  vddc 0 rf vbgc vbp logp logn ifp_c ifn_c bmx_core
"""

WR = "set numdgt=15\nset wr_singlescale\nset wr_vecnames\n"


def deck_hold():
    return head("the balanced hold (operating point, transfer, AC)") + LO_REST + CORE_OFFSET + """
vrf rfs 0 dc 0 ac 0
iap 0 ifp_c dc 0 ac 1
ian 0 ifn_c dc 0 ac 1 180
.control
""" + WR + """op
let id_a = i(vmeas)
let vlogp = v(logp)
let vifp = v(ifp_c)
let vifn = v(ifn_c)
let vtail = v(xcore.tail)
let vg = v(xcore.g)
let gsf = @n.xsfp.xm_sf.nsg13_lv_nmos[gm]
let gsk = @n.xsfp.xm_sk.nsg13_lv_nmos[gm]
let ibl = abs(@n.xcore.xbl.xm_bl.nsg13_lv_pmos[ids])
wrdata hold_op.dat id_a vlogp vifp vifn vtail vg gsf gsk ibl
let i_bias = i(vab)
let i_sf = i(vasf)
let i_lobuf = i(val)
let d_iref = v(iref)
let d_lop = v(lop)
let d_ifp = v(ifp)
let d_vbn = v(vbn)
let d_vbg = v(vbg)
let d_vsfb = v(vsfb)
wrdata hold_dc.dat i_bias i_sf i_lobuf d_iref d_lop d_ifp d_vbn d_vbg d_vsfb
dc vdv -0.4 0.4 0.01
wrdata transfer.dat i(vmeas) v(ifp_c) v(xcore.tail)
ac lin 1 """ + f"{F_IF:.6g} {F_IF:.6g}" + """
let zif = mag(v(ifp_c) - v(ifn_c))
let aout = mag(v(ifp) - v(ifn)) / mag(v(ifp_c) - v(ifn_c))
wrdata zif.dat zif aout
alter @iap[acmag] = 0
alter @ian[acmag] = 0
alter @vrf[acmag] = 1
ac lin 1 """ + f"{F_RF:.6g} {F_RF:.6g}" + """
let gdiv = mag(v(xcore.g)) / mag(v(rfs))
wrdata gdiv.dat gdiv
.endc
.end
"""


def deck_lo():
    return head("the LO running, no RF (LO levels, IF node, leakage)") + LO_ON + """
vrf rfs 0 dc 0
vofs logpc logp dc 0
xcore  vdd 0 rf vbg vbp logpc logn ifp_c ifn_c bmx_core
* a small differential current at the IF into the IF nodes: their impedance with the switches commutating
iap 0 ifp_c dc 0 sin(0 """ + f"{I_INJ:g} {F_IF:.6g}" + """ 0 0 0)
ian 0 ifn_c dc 0 sin(0 """ + f"{I_INJ:g} {F_IF:.6g}" + """ 0 0 180)
.save v(rf) v(logp) v(ifp_c) v(ifn_c)
.tran 5p 26n 0 5p
.control
""" + WR + """run
linearize v(rf) v(logp) v(ifp_c) v(ifn_c)
wrdata lo0.dat v(rf) v(logp) v(ifp_c) v(ifn_c)
alter vofs dc = """ + f"{VOFS:g}" + """
tran 5p 16n 0 5p
linearize v(rf)
wrdata lo1.dat v(rf)
.endc
.end
"""


def deck_commute(v_ifp, v_ifn):
    return head("commutation (IF nodes held, +-5 mV on G)") + LO_ON + CORE_OFFSET + f"""
vrf rfs 0 dc 0
vhp ifp_c 0 dc {v_ifp:.6f}
vhn ifn_c 0 dc {v_ifn:.6f}
.save i(vhp) i(vhn)
.tran 5p 14n 0 5p
.control
""" + WR + f"""alter vdv dc = {DELTA:g}
run
linearize i(vhp) i(vhn)
wrdata commute_plus.dat i(vhp) i(vhn)
alter vdv dc = {-DELTA:g}
run
linearize i(vhp) i(vhn)
wrdata commute_minus.dat i(vhp) i(vhn)
.endc
.end
"""


N_PHASE = 16           # LO phases of the quasi-static clipping table


def deck_clip(v_gb, a_gate, v_ifn, vdd):
    """DC sweeps of IFP_C with the gates at V_GB +- a_gate cos(theta), N_PHASE phases over one LO period."""
    lines = []
    for k in range(N_PHASE):
        c = math.cos(2 * math.pi * k / N_PHASE)
        lines.append(f"alter vgp dc = {v_gb + a_gate * c:.6f}\nalter vgn dc = {v_gb - a_gate * c:.6f}\n"
                     f"dc vdp 0 {vdd:.4f} 0.01\nwrdata clip{k}.dat i(vss_m) i(vhn)")
    return head("the switches' differential current against IFP_C's voltage, at LO phases") + f"""
vrf rfs 0 dc 0
vgp logp 0 dc {v_gb:.6f}
vgn logn 0 dc {v_gb:.6f}
vss_m vssc 0 dc 0
vdp ifp_c 0 dc {vdd:.6f}
vhn ifn_c 0 dc {v_ifn:.6f}
xcore  vdd vssc rf vbg vbp logp logn ifp_c ifn_c bmx_core
.control
""" + WR + "\n".join(lines) + """
.endc
.end
"""


def deck_gamma(v_gs, v_ds, w_um, l_um):
    return f"""* BOUMIX model bench: M_GM's channel noise, one finger at the hold's bias
.include {env('SIGNOFF_HEADER')}
vg g 0 dc {v_gs:.6f} ac 1
vd d 0 dc {v_ds:.6f}
xm d g 0 0 sg13_lv_nmos w={w_um:g}u l={l_um:g}u ng=1
* the drain's noise current flows whole into vd; hs reads it as a voltage (1 V per A, noiseless)
hs out 0 vd 1
.control
""" + WR + f"""ac lin 1 {F_RF:.6g} {F_RF:.6g}
let gm = mag(v(out))
wrdata gamma_ac.dat gm
noise v(out) vg lin 1 {F_RF:.6g} {F_RF:.6g}
setplot noise1
let sd = onoise_spectrum^2
wrdata gamma_noise.dat sd
.endc
.end
"""


def deck_cds(v_gb, a_gate, v_ifp, v_ifn):
    """AC at f_RF with the P switch on and the N switch off (gates static at V_GB +- the LO's amplitude),
    the IF nodes held: the off switch's C_ds from TAIL's voltage and the current into IFN_C."""
    return head("the off switch's C_ds at the RF (gates static, IF nodes held)") + f"""
vrf rfs 0 dc 0 ac 1
vgp logp 0 dc {v_gb + a_gate:.6f}
vgn logn 0 dc {v_gb - a_gate:.6f}
vhp ifp_c 0 dc {v_ifp:.6f}
vhn ifn_c 0 dc {v_ifn:.6f}
xcore  vdd 0 rf vbg vbp logp logn ifp_c ifn_c bmx_core
.control
""" + WR + f"""ac lin 1 {F_RF:.6g} {F_RF:.6g}
let vt_re = real(v(xcore.tail))
let vt_im = imag(v(xcore.tail))
let in_re = real(i(vhn))
let in_im = imag(i(vhn))
wrdata cds.dat vt_re vt_im in_re in_im
.endc
.end
"""


def deck_tone(name, held=None):
    """The LO running and a small tone at f_RF; with held = (v_ifp, v_ifn) the IF nodes are held at those
    levels (TAIL's admittance with the switches' drains at AC ground), else the loads are real (M_GM's g_m in
    the mixer). Saves G, TAIL, M_GM's channel current and the IF nodes' voltages or the holders' currents."""
    if held:
        title, hold = "TAIL at the RF, the LO running, the IF nodes held", \
            f"vhp ifp_c 0 dc {held[0]:.6f}\nvhn ifn_c 0 dc {held[1]:.6f}\n"
        ifs = "i(vhp) i(vhn)"
    else:
        title, hold, ifs = "a small RF tone, the LO running, TAIL and loads as in the mixer", "", "v(ifp_c) v(ifn_c)"
    probes = f"v(xcore.g) v(xcore.tail) {ifs} {GM_IDS}"
    return head(title) + LO_ON + f"""
vrf rfs 0 dc 0 sin(0 {A_RF_SMALL:.6g} {F_RF:.6g})
{hold}xcore  vdd 0 rf vbg vbp logp logn ifp_c ifn_c bmx_core
.save {probes}
.tran 5p {RF_T0 + RF_WINDOW:.6g} 0 5p
.control
""" + WR + f"""run
linearize {probes}
wrdata {name}.dat {probes}
.endc
.end
"""


def deck_follower(v_dc):
    """The two followers on the bias, their IF load, their inputs driven at the IF node's level with a
    differential sine at f_IF of each amplitude of A_FOLLOWER_V a side."""
    steps = []
    for k, a in enumerate(A_FOLLOWER_V):
        if k:
            steps.append(f"alter @vfp[sin] = [ {v_dc:.6f} {a:g} {F_IF:.6g} 0 0 0 ]\n"
                         f"alter @vfn[sin] = [ {v_dc:.6f} {a:g} {F_IF:.6g} 0 0 180 ]\ntran 20p 80n 0 20p")
        steps.append(f"linearize v(ifp) v(ifn)\nwrdata follower{k}.dat v(ifp) v(ifn)")
    a0 = A_FOLLOWER_V[0]
    return head("the followers alone over the IF amplitude") + f"""
vrf rfs 0 dc 0
vfp ifp_c 0 dc {v_dc:.6f} sin({v_dc:.6f} {a0:g} {F_IF:.6g} 0 0 0)
vfn ifn_c 0 dc {v_dc:.6f} sin({v_dc:.6f} {a0:g} {F_IF:.6g} 0 0 180)
.save v(ifp) v(ifn)
.tran 20p 80n 0 20p
.control
""" + WR + "run\n" + "\n".join(steps) + """
.endc
.end
"""


def deck_circuit(powers):
    """The whole mixer as mix runs it, at each power of powers (the first is mix's -30 dBm)."""
    steps = []
    for k, prf in enumerate(powers):
        if k:
            steps.append(f"alter @vrf[sin] = [ 0 {rf_amplitude(prf):.6g} {F_RF:.6g} ]\ntran 5p 80n 0 5p")
        steps.append(f"linearize v(ifp) v(ifn) v(xcore.g)\nwrdata circuit{k}.dat v(ifp) v(ifn) v(xcore.g)")
    return head("the whole mixer, as mix runs it, over the RF power") + LO_ON + f"""
vrf rfs 0 dc 0 sin(0 {rf_amplitude(powers[0]):.6g} {F_RF:.6g})
xcore  vdd 0 rf vbg vbp logp logn ifp_c ifn_c bmx_core
.save v(ifp) v(ifn) v(xcore.g)
.tran 5p 80n 0 5p
.control
""" + WR + "run\n" + "\n".join(steps) + """
.endc
.end
"""


# ------------------------------------------------------------------------------------------------
# Running and reading
# ------------------------------------------------------------------------------------------------

def run(name, text):
    """Write NAME.sp in the run folder and simulate it; any ngspice error stops the bench."""
    folder = env("SIGNOFF_DIR")
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as f:
        f.write(text)
    log = os.path.join(folder, f"{name}.log")
    proc = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    with open(log, "w") as f:
        f.write(proc.stdout + proc.stderr)
    bad = [ln for ln in (proc.stdout + proc.stderr).splitlines()
           if re.search(r"^\s*error|fatal|singular matrix|timestep too small|failed", ln, re.I)
           and "gmin" not in ln.lower()]
    if proc.returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice failed (exit {proc.returncode}; see {log}): " + "; ".join(bad[:3]))


def table(name):
    """The columns of a wrdata table (first column the scale) as a dict of arrays, by header name."""
    path = os.path.join(env("SIGNOFF_DIR"), name)
    if not os.path.isfile(path):
        raise BenchError(f"{path} was not written")
    with open(path) as f:
        header = f.readline().split()
        rows = [ln.split() for ln in f if ln.strip()]
    if not rows or any(len(r) != len(header) for r in rows):
        raise BenchError(f"{path}: no rows, or rows of unequal length")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: a NaN or inf")
    return {h: data[:, i] for i, h in enumerate(header)}


def column(d, prefix):
    for k, v in d.items():
        if k.lower() == prefix.lower():
            return v
    raise BenchError(f"no column {prefix} in {sorted(d)}")


def last(d, name):
    return float(column(d, name)[-1])


def whole_periods(t, y, freq, t_start, n_periods):
    """Samples of y over n whole periods of freq from t_start (uniform steps after linearize)."""
    t_end = t_start + n_periods / freq
    w = (t >= t_start - 1e-15) & (t < t_end - 1e-15)
    if w.sum() < 8 * n_periods or t[-1] < t_end - 1e-12:
        raise BenchError(f"the window {t_start:g}..{t_end:g} s is not inside the run")
    return t[w], y[w]


def phasor(t, y, freq):
    """Complex amplitude of the tone at freq: 2/N sum y exp(-j w t), over whole periods."""
    return complex(2.0 / len(y) * np.sum(y * np.exp(-2j * math.pi * freq * t)))


def netlist_devices(cell):
    """(W, L, gate) of each MOS line of a cell in $SIGNOFF_NETLIST, in um."""
    out, inside = [], False
    with open(env("SIGNOFF_NETLIST")) as f:
        for line in f:
            low = line.strip().lower()
            if low.startswith(".subckt "):
                name = low.split()[1]
                # the extracted core keeps its devices in one wrapper per schematic instance (bmx_core_xgm, ...)
                inside = name == cell or name.startswith(cell + "_")
            elif low.startswith(".ends"):
                inside = False
            elif inside and "sg13_lv_nmos" in low:
                tok = line.split()
                w = re.search(r"\bw=([\d.eE+-]+)u", line)
                ln = re.search(r"\bl=([\d.eE+-]+)u", line)
                if not (w and ln):
                    raise BenchError(f"no w= or l= in '{line.strip()}'")
                out.append((tok[0], float(w.group(1)), float(ln.group(1)), tok[2].lower(), tok))
    if not out:
        raise BenchError(f"no sg13_lv_nmos of {cell} in $SIGNOFF_NETLIST")
    return out


def write_spiceinit(folder):
    """ngspice reads .spiceinit from its working folder: one thread, and the kit's compiled models (OSDI)."""
    osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\n")
        for lib in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
            path = os.path.join(osdi, lib)
            if not os.path.isfile(path):
                raise BenchError(f"the kit's compiled model {path} is missing")
            f.write(f"osdi '{path}'\n")


def kit_avt_mv_um():
    """A_VT of sg13_lv nmos from the kit's mismatch library (sg13g2_lv_nmos_delvto_mm, V um)."""
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                        "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib")
    with open(path) as f:
        m = re.search(r"sg13g2_lv_nmos_delvto_mm\s*=\s*([\d.eE+-]+)", f.read())
    if not m:
        raise BenchError(f"no sg13g2_lv_nmos_delvto_mm in {path}")
    return 1e3 * float(m.group(1))


# ------------------------------------------------------------------------------------------------
# The bench: one function a run, each adding its parameters to p and their source to SOURCES
# ------------------------------------------------------------------------------------------------

SOURCES = {}


def put(p, run_name, **values):
    """Set parameters and say which run they came from (the bench prints it)."""
    for k, v in values.items():
        p[k] = v
        SOURCES[k] = run_name


def hold_run(p):
    """The balanced hold: operating point, M_GM's transfer, a_out and G's divider (AC)."""
    vdd = p["vdd_v"]
    run("hold", deck_hold())
    op = table("hold_op.dat")
    id_a = last(op, "id_a")
    v_ifp, v_ifn = last(op, "vifp"), last(op, "vifn")
    # the core's supply current is M_GM's I_D; the bleeder carries k of it past the loads
    i_bl = last(op, "ibl")
    put(p, "hold (operating point)", id_ma=1e3 * id_a, i_bl_ma=1e3 * i_bl, k_bleed=i_bl / id_a,
        rl_ohm=(vdd - 0.5 * (v_ifp + v_ifn)) / ((id_a - i_bl) / 2))
    tr = table("transfer.dat")
    vg = tr[list(tr)[0]]
    id_ma = 1e3 * column(tr, "i(vmeas)")
    if not np.all(np.diff(vg) > 0):
        raise BenchError("transfer: the sweep is not increasing")
    i0 = int(np.argmin(np.abs(vg)))
    put(p, "hold (DC sweep of VBG)", gm_ms=float((id_ma[i0 + 1] - id_ma[i0 - 1]) / (vg[i0 + 1] - vg[i0 - 1])))
    # the loads' differential resistance: H_IF of the breakdown is zdiff_if over it
    put(p, "hold (operating point)", zdiff_dc_ohm=2 * p["rl_ohm"])
    put(p, "hold (AC at the IF)", zdiff_hold_ohm=last(table("zif.dat"), "zif"), a_out=last(table("zif.dat"), "aout"))
    put(p, "hold (AC at the RF)", vg_over_voc=last(table("gdiv.dat"), "gdiv"))
    # DC levels and currents by block at the hold (the LO at rest), for the datasheet
    dc = table("hold_dc.dat")
    hold_dc = {f"dc_{k[2:]}_v": last(dc, k) for k in ("d_iref", "d_lop", "d_ifp", "d_vbn", "d_vbg", "d_vsfb")}
    hold_dc.update({"i_core_ma": 1e3 * id_a, "i_lobuf_ma": 1e3 * abs(last(dc, "i_lobuf")),
                    "i_followers_ma": 1e3 * abs(last(dc, "i_sf")),
                    # the bias's own branches and the 100 uA reference that the bench supplies from VDD
                    "i_bias_ma": 1e3 * abs(last(dc, "i_bias")) + 0.1})
    return op, (vg, id_ma), hold_dc


def lo_run(p):
    """The LO running, no RF: gate level, IF node, leakage and its mismatch sensitivity."""
    run("lo", deck_lo())
    lo0, lo1 = table("lo0.dat"), table("lo1.dat")
    t0, t1 = lo0["time"], lo1["time"]
    n_lo = 18                                   # whole LO periods in 20 ns (and two IF periods), from 6 ns
    tw, logp = whole_periods(t0, column(lo0, "v(logp)"), F_LO, 6e-9, n_lo)
    tw, ifc = whole_periods(t0, column(lo0, "v(ifp_c)"), F_LO, 6e-9, n_lo)
    _, ifn = whole_periods(t0, column(lo0, "v(ifn_c)"), F_LO, 6e-9, n_lo)
    # the LO fundamental a side (the injected IF is at another frequency); the IF nodes' differential
    # impedance at the IF, the switches commutating: +I_INJ into P, -I_INJ into N
    put(p, "lo (LO running, IF current injected)", a_lo_gate_v=abs(phasor(tw, logp, F_LO)),
        v_ifc_dc_v=float(np.mean(ifc)), v_lo_ifc_v=abs(phasor(tw, ifc, F_LO)),
        zdiff_if_ohm=abs(phasor(tw, ifc - ifn, F_IF)) / I_INJ)
    # the leakage phasor over the same 9 LO periods (6 to 16 ns) of both runs
    tw, rf0 = whole_periods(t0, column(lo0, "v(rf)"), F_LO, 6e-9, 9)
    leak0 = phasor(tw, rf0, F_LO)
    tw1, rf1 = whole_periods(t1, column(lo1, "v(rf)"), F_LO, 6e-9, 9)
    leak1 = phasor(tw1, rf1, F_LO)
    # +VOFS on LOGP's gate acts as a V_T lower by VOFS on the P switch: dVT_P - dVT_N = -VOFS
    kvt = (leak1 - leak0) / (-VOFS)
    put(p, "lo (LO running; again with 10 mV on LOGP)", leak0_re_v=leak0.real, leak0_im_v=leak0.imag,
        kvt_re=kvt.real, kvt_im=kvt.imag)


def commute_run(p, v_ifp, v_ifn):
    """Commutation with the IF nodes held at the hold's levels, +-5 mV DC on G."""
    run("commute", deck_commute(v_ifp, v_ifn))
    cp, cm = table("commute_plus.dat"), table("commute_minus.dat")
    n_c = 9
    tw, ip_p = whole_periods(cp["time"], column(cp, "i(vhp)"), F_LO, 4e-9, n_c)
    _, in_p = whole_periods(cp["time"], column(cp, "i(vhn)"), F_LO, 4e-9, n_c)
    _, ip_m = whole_periods(cm["time"], column(cm, "i(vhp)"), F_LO, 4e-9, n_c)
    _, in_m = whole_periods(cm["time"], column(cm, "i(vhn)"), F_LO, 4e-9, n_c)
    if len(ip_m) != len(ip_p):
        raise BenchError("commute: the two runs' windows differ")
    # the held sources take the switch currents' changes (less the fixed load currents): per volt on G
    w_t = ((ip_p - in_p) - (ip_m - in_m)) / (2 * DELTA)
    s_t = ((ip_p + in_p) - (ip_m + in_m)) / (2 * DELTA)
    gc = 1e3 * abs(phasor(tw, w_t, F_LO)) / 2
    gm_lo = 1e3 * abs(float(np.mean(s_t)))
    put(p, "commute (IF nodes held, +-5 mV DC on G)", gc_ms=gc, gm_lo_ms=gm_lo,
        eta_sw=gc / (2 / math.pi * gm_lo))


def cds_run(p, v_gb, v_ifp, v_ifn):
    """The off switch's C_ds: AC at f_RF, P on, N off, the IF nodes held; C_ds = Im(I_N / V_TAIL) / w."""
    run("cds", deck_cds(v_gb, p["a_lo_gate_v"], v_ifp, v_ifn))
    d = table("cds.dat")
    v_t = complex(last(d, "vt_re"), last(d, "vt_im"))
    i_n = complex(last(d, "in_re"), last(d, "in_im"))
    c_ds = (i_n / v_t).imag / (2 * math.pi * F_RF)
    if not c_ds > 0:
        raise BenchError(f"cds: the off switch's C_ds came out {1e15 * c_ds:.3g} fF, not a capacitance")
    put(p, "cds (AC at the RF, P switch on, N off, IF nodes held)", c_ds_off_ff=1e15 * c_ds)


def rf_run(p):
    """A small RF tone with the LO running, TAIL and the loads real: M_GM's g_m at f_RF, |I_DS / V_G|."""
    run("rf", deck_tone("rf"))
    d = table("rf.dat")
    t = d["time"]
    tw, g = whole_periods(t, column(d, "v(xcore.g)"), F_IF, RF_T0, 1)
    _, ids = whole_periods(t, column(d, GM_IDS), F_IF, RF_T0, 1)
    _, ifp = whole_periods(t, column(d, "v(ifp_c)"), F_IF, RF_T0, 1)
    _, ifn = whole_periods(t, column(d, "v(ifn_c)"), F_IF, RF_T0, 1)
    v_g, i_d = phasor(tw, g, F_RF), phasor(tw, ids, F_RF)
    # M_GM's RF current reaches each IF node at f_RF (in phase on both) and at f_RF + f_LO: their amplitudes
    # add at the trough, per ampere of that current
    ripple = [abs(phasor(tw, v, F_RF)) + abs(phasor(tw, v, F_RF + F_LO)) for v in (ifp, ifn)]
    put(p, "rf (-40 dBm at 1 GHz, LO running, TAIL and loads real)", gm_rf_ms=1e3 * abs(i_d / v_g),
        z_rf_ifc_ohm=float(np.mean(ripple)) / abs(i_d))
    # the same run's IF at the core's IF nodes over G: the transistors' small-signal gain there, to set the
    # model's product against (not an input of the model)
    p["cg_ifc_rf_run_db"] = 20 * math.log10(abs(phasor(tw, ifp - ifn, F_IF)) / abs(v_g))
    SOURCES["cg_ifc_rf_run_db"] = "rf (the IF at IFP_C, IFN_C over G; a check, not a model input)"


def tail_run(p, v_ifp, v_ifn):
    """TAIL at f_RF with the switches' drains held: Y = -I_DS / V_TAIL = g_s + j w (C_tail + C_ds), the
    switches' mean source conductance and TAIL's capacitance (C_ds from the cds run taken out)."""
    run("tail", deck_tone("tail", (v_ifp, v_ifn)))
    d = table("tail.dat")
    t = d["time"]
    tw, g = whole_periods(t, column(d, "v(xcore.g)"), F_IF, RF_T0, 1)
    _, tail = whole_periods(t, column(d, "v(xcore.tail)"), F_IF, RF_T0, 1)
    _, ids = whole_periods(t, column(d, GM_IDS), F_IF, RF_T0, 1)
    _, ip = whole_periods(t, column(d, "i(vhp)"), F_IF, RF_T0, 1)
    _, i_n = whole_periods(t, column(d, "i(vhn)"), F_IF, RF_T0, 1)
    v_g, v_t, i_d = (phasor(tw, y, F_RF) for y in (g, tail, ids))
    y_tail = -i_d / v_t
    w = 2 * math.pi * F_RF
    put(p, "tail (-40 dBm at 1 GHz, LO running, IF nodes held)", gs_tail_ms=1e3 * y_tail.real,
        c_tail_ff=1e15 * y_tail.imag / w - p["c_ds_off_ff"])
    if not p["gs_tail_ms"] > 0 or p["c_tail_ff"] < 0:
        raise BenchError(f"tail: TAIL's admittance {y_tail:.4g} S less the off switch's C_ds is not a "
                         "conductance with a capacitance")
    # the held IF current at f_IF over G: the transistors' gc at the RF (a check, not a model input)
    p["gc_tail_run_ms"] = 1e3 * abs(phasor(tw, ip - i_n, F_IF)) / abs(v_g)
    SOURCES["gc_tail_run_ms"] = "tail (the IF current into the held IF nodes over G; a check, not a model input)"


def follower_run(p):
    """The followers' gain against the IF amplitude a side, over its value at the smallest (follower.csv)."""
    run("follower", deck_follower(p["v_ifc_dc_v"]))
    gains = []
    for k, a in enumerate(A_FOLLOWER_V):
        d = table(f"follower{k}.dat")
        tw, out = whole_periods(d["time"], column(d, "v(ifp)") - column(d, "v(ifn)"), F_IF, SETTLE, 2)
        gains.append(abs(phasor(tw, out, F_IF)) / (2 * a))
    SOURCES["follower.csv"] = "follower (the followers alone, 100 MHz at the IF node's level, 80 ns a point)"
    return np.array(A_FOLLOWER_V), np.array(gains) / gains[0]


def clip_run(p, v_gb, v_ifn):
    """The switch clipping table: IFN_C held at its mean, IFP_C swept, the gates at N_PHASE phases of the LO
    (quasi-static). At each phase the switches' differential current is i_P - i_N: M_GM's current (into VSS)
    less twice the N switch's, which is R_LN's fixed (VDD - v_ifn)/R_L less what vhn takes. Its LO
    fundamental over the phases, S1(v_D), is what commutation turns into IF current; the table is S1 over its
    value with IFP_C at the IF node's mean. As IFP_C falls, TAIL follows it and, near the crossings, the other
    switch takes the current: that steering, and then M_GM's own triode, is where the gain is lost."""
    vdd = p["vdd_v"]
    run("clip", deck_clip(v_gb, p["a_lo_gate_v"], v_ifn, vdd))
    s1 = 0.0
    for k in range(N_PHASE):
        cl = table(f"clip{k}.dat")
        vd = cl[list(cl)[0]]
        i_total = np.abs(column(cl, "i(vss_m)"))
        i_n = (vdd - v_ifn) / p["rl_ohm"] - column(cl, "i(vhn)")
        s1 = s1 + (i_total - 2 * i_n) * math.cos(2 * math.pi * k / N_PHASE) * 2 / N_PHASE
    s1_mean = float(np.interp(p["v_ifc_dc_v"], vd, s1))
    # with IFP_C pulled below TAIL the P switch's current reverses: no signal current is delivered there,
    # and the table says 0 (the sweep's low end, reached only past P1dB)
    return vd, np.maximum(s1 / s1_mean, 0.0)


def gamma_run(p, v_g, v_tail):
    """M_GM's channel noise factor: one finger of the drawn M_GM at the hold's bias."""
    gm_fingers = [d for d in netlist_devices("bmx_core") if d[3] == "g"]
    w_f, l_f = gm_fingers[0][1], gm_fingers[0][2]
    run("gamma", deck_gamma(v_g, v_tail, w_f, l_f))
    gm1 = last(table("gamma_ac.dat"), "gm")
    sd = last(table("gamma_noise.dat"), "sd")
    put(p, "gamma (one finger of M_GM, .noise at the RF)",
        gamma=sd / (4 * K_BOLTZMANN * (p["temp_c"] + 273.15) * gm1))


def sizes(p, op):
    """Sizes from the netlist that signoff gives: the switches (summed over fingers), follower, sink."""
    sw = [d for d in netlist_devices("bmx_core") if d[3] == "logp"]
    sf = {d[0].lower(): d for d in netlist_devices("bmx_sf")}
    if "xm_sf" not in sf or "xm_sk" not in sf:
        raise BenchError(f"bmx_sf has no XM_SF or XM_SK: {sorted(sf)}")
    put(p, "the netlist (device sizes)", w_sw_um=sum(d[1] for d in sw), l_sw_um=sw[0][2],
        w_sf_um=sf["xm_sf"][1], l_sf_um=sf["xm_sf"][2], w_sk_um=sf["xm_sk"][1], l_sk_um=sf["xm_sk"][2])
    # follower and sink carry one current: the ratio of their transconductances at the hold's operating point
    put(p, "hold (operating point)", gm_sk_over_gm_sf=last(op, "gsk") / last(op, "gsf"))
    put(p, "the kit's mismatch library", avt_mv_um=kit_avt_mv_um())


def sweep_asked():
    """True where the run's parameter p1db_sweep is 1 (the row on the model's P1dB asks for the transistors'
    sweep); elsewhere only CG_circuit at -30 dBm is needed."""
    value = os.environ.get("SIGNOFF_P1DB_SWEEP", "0")
    try:
        flag = float(value)
    except ValueError:
        flag = None
    if flag not in (0.0, 1.0):
        raise BenchError(f"p1db_sweep = {value}: 0 or 1")
    return flag == 1.0


def circuit_run(powers):
    """The whole mixer as mix runs it, over powers: its gain at each power (the first is CG_circuit) and,
    over more than one, the transistors' P1dB, where the gain has fallen 1 dB below the first point's
    (linear between)."""
    run("circuit", deck_circuit(powers))
    gains = []
    for k in range(len(powers)):
        c = table(f"circuit{k}.dat")
        gains.append(measure.conversion_gain_db(c["time"], column(c, "v(ifp)") - column(c, "v(ifn)"),
                                                column(c, "v(xcore.g)"), F_IF, F_RF, SETTLE, WINDOW))
    target = gains[0] - 1.0
    for k in range(1, len(gains)):
        if gains[k] <= target:
            g0, g1 = gains[k - 1], gains[k]
            p0, p1 = powers[k - 1], powers[k]
            return gains, p0 + (target - g0) * (p1 - p0) / (g1 - g0)
    return gains, None


def measure_params():
    """Run the block simulations; return the parameters, the two tables, the circuit's gains and P1dB."""
    write_spiceinit(env("SIGNOFF_DIR"))
    p = {"vdd_v": float(env("SIGNOFF_VDD")), "temp_c": float(env("SIGNOFF_TEMP")),
         "frf_hz": F_RF, "flo_hz": F_LO, "fif_hz": F_IF, "rs_ohm": 50.0}
    op, transfer, hold_dc = hold_run(p)
    v_gb, v_ifp, v_ifn = last(op, "vlogp"), last(op, "vifp"), last(op, "vifn")
    lo_run(p)
    commute_run(p, v_ifp, v_ifn)
    cds_run(p, v_gb, v_ifp, v_ifn)
    rf_run(p)
    tail_run(p, v_ifp, v_ifn)
    switch = clip_run(p, v_gb, v_ifn)
    follower = follower_run(p)
    gamma_run(p, last(op, "vg"), last(op, "vtail"))
    sizes(p, op)
    powers = P_CIRCUIT_DBM if sweep_asked() else P_CIRCUIT_DBM[:1]
    gains, p1db_circuit = circuit_run(powers)
    return p, transfer, switch, follower, powers, gains, p1db_circuit, hold_dc


def model_p1db(folder):
    """The model's P1dB from -30 to -10 dBm; where the gain has not fallen 1 dB by then the same sweep goes on in
    0.5 dB steps to -4 dBm (the gate then swings 0.33 V of the transfer's 0.4 V), so that P1dB is found, not
    bounded."""
    from model import mixer
    tables = (mixer.load_params(os.path.join(folder, "params.csv")),
              mixer.load_transfer(os.path.join(folder, "transfer.csv")),
              mixer.load_switch(os.path.join(folder, "switch.csv")))
    follower = mixer.load_follower(os.path.join(folder, "follower.csv"))
    sweep = mixer.p1db_sweep(*tables, follower=follower)
    if sweep["p1db_dbm"] is not None:
        return sweep["p1db_dbm"]
    print(f"P1dB not reached from -30 to -10 dBm: the gain fell {sweep['compression_end_db']:.3g} dB at -10 dBm; "
          "the sweep goes on to -4 dBm")
    longer = mixer.p1db_sweep(*tables, pin_dbm=np.arange(-30.0, -3.99, 0.5), follower=follower)
    if longer["p1db_dbm"] is None:
        raise BenchError(f"P1dB not reached by -4 dBm either (the gain fell {longer['compression_end_db']:.3g} dB)")
    return longer["p1db_dbm"]


def main():
    folder = env("SIGNOFF_DIR")
    from model import mixer
    p, (vg, id_ma), (vd, i_ratio), (a_if, r_out), powers, gains, p1db_circuit, hold_dc = measure_params()
    write_params(folder, p)
    write_table(os.path.join(folder, "transfer.csv"), "vg_v,id_ma", vg, id_ma,
                "M_GM's drain current against a DC offset on G, at the balanced hold")
    write_table(os.path.join(folder, "switch.csv"), "vd_v,i_ratio", vd, i_ratio,
                "the LO fundamental of the switches' differential current against IFP_C's voltage, over its "
                "value at the IF node's mean (16 LO phases, DC)")
    write_table(os.path.join(folder, "follower.csv"), "a_if_v,a_out_ratio", a_if, r_out,
                "the followers' gain against the IF amplitude a side, over its value at the smallest")
    cg_circuit = gains[0]
    figs = mixer.figures(folder, cg_circuit_db=cg_circuit, large_signal=False)
    # a large-signal path that the tables cannot follow gives no P1dB (its rows then fail), but leaves the
    # small-signal figures standing
    try:
        figs["p1db_dbm"] = model_p1db(folder)
    except (mixer.ModelInputError, BenchError) as refused:
        print(f"the model's P1dB: none ({refused})")
        figs["p1db_dbm"] = None
    print(f"cg_circuit_db = {cg_circuit:.6g}")
    for pw, g in zip(powers, gains):
        print(f"circuit_gain_{-pw:g}dbm_db = {g:.6g}")
    if len(powers) == 1:
        print("the transistors' P1dB sweep runs where p1db_sweep = 1 (the row p1db_agreement); this run took the "
              "circuit at -30 dBm only")
    elif p1db_circuit is None:
        print(f"the transistors' P1dB: not reached by {powers[-1]:g} dBm (gain {gains[-1]:.4g} dB, "
              f"{gains[0]:.4g} dB at {powers[0]:g} dBm): no figure")
    for name, value in figs.items():
        if value is not None:
            print(f"{name} = {value:.6g}")
    if p1db_circuit is not None:
        print(f"p1db_circuit_dbm = {p1db_circuit:.6g}")
        if figs["p1db_dbm"] is not None:
            print(f"p1db_error_db = {figs['p1db_dbm'] - p1db_circuit:.6g}")
    for k in ("gm_ms", "gm_rf_ms", "gc_ms", "gm_lo_ms", "eta_sw", "gs_tail_ms", "c_tail_ff", "c_ds_off_ff",
              "i_bl_ma", "rl_ohm", "zdiff_if_ohm", "z_rf_ifc_ohm", "a_out", "gamma", "cg_ifc_rf_run_db",
              "gc_tail_run_ms"):
        print(f"param_{k} = {p[k]:.6g}")
    for k in sorted(SOURCES):
        print(f"source of {k}: run {SOURCES[k]}")
    for k, v in hold_dc.items():
        print(f"{k} = {v:.6g}")


def write_params(folder, p):
    with open(os.path.join(folder, "params.csv"), "w") as f:
        f.write(f"# the model's parameters at {os.environ.get('SIGNOFF_CORNER', '?')}, "
                f"written by model/bench.py from the block simulations in this folder\n")
        for k in p:
            f.write(f"# {k}: run {SOURCES.get(k, '(the bench)')}\n")
        f.write("name,value,unit\n")
        for k, v in p.items():
            unit = k.rsplit("_", 1)[-1] if "_" in k else "-"
            f.write(f"{k},{v:.9g},{unit}\n")


def write_table(path, header, x, y, about):
    with open(path, "w") as f:
        f.write(f"# {about}; written by model/bench.py\n{header}\n")
        for a, b in zip(x, y):
            f.write(f"{a:.9g},{b:.9g}\n")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, ValueError) as e:
        print(f"model bench: {e}", file=sys.stderr)
        sys.exit(1)
