# BOUMIX

BOUMIX is the 1 GHz receive downconversion mixer of an industrial wireless sensor-hub chip: a
single-balanced active mixer on IHP SG13G2 `sg13_lv` MOS at 1.2 V (1.08 to 1.32 V, -40 to 105 C).
RF at 1 GHz from a 50 ohm source and a differential 900 MHz LO (0 dBm per side into 50 ohm) give a
100 MHz IF, buffered into 2 kohm differential with 0.3 pF per side. It is product IP: seven leaf
blocks as xschem schematics, hand-written SPICE above them, four drawn blocks (one short Magic script each),
plain ngspice benches, measurement code and a behavioural model in Python, signed off by `signoff`.

What sets it apart: every DC level of the core is set by a replica of the device it protects, so
that the load drop gets the headroom that 1.08 V leaves. The IF followers are AC-coupled (the core's
IF common mode need not sit above a follower's V_GS and its sink), and the switch gates are
AC-coupled from the LO buffer and biased at V_GB, the V_GS of a switch copy at the switch's crossing
current density stacked on a fixed rppd drop and a follower that tracks M_GM's V_dsat. A PMOS bleeder
carries about a third of M_GM's current into TAIL past the switches and loads, so the loads drop less at
the same gain and the room goes to the switch's V_DS at the IF trough.

BOUMIX has no feedback amplifier and no self-biased block: every bias mirrors the reference current that
the system supplies on IREF, so no stability or start-up row applies.

## Block diagram

```
 VDD ──┬──────────── bmx_load: R_L (rppd) and C_F (cap_cmim) per side to VDD ─────────┐
       │                    IFP_C                       IFN_C                         │
       │                      └── bmx_sw: M_SWP, M_SWN ───┘          IFP_C ─ bmx_sf ─ IFP
 LOP,LON ─ bmx_lobuf ─ C_LO ─┬─ LOGP, LOGN                           IFN_C ─ bmx_sf ─ IFN
 (50 ohm, 0 dBm/side)  R_GB from V_GB (switch replica)  TAIL          (C_AC, R_AC to VSFB,
                                                          │            isolated p-well, sink on VBN)
 RF ─ C_C ─┬─ G ──────────────────────────── bmx_gm: M_GM (common source)   bmx_bleed: M_BL, VDD → TAIL
 (50 ohm)  R_B (rppd) ─ VBG ─ bmx_bias ─ IREF (100 uA from the bench); VBN, VSFB, VBP (bleeder gate)
```

| block | schematic | layout (Magic) | ports |
|---|---|---|---|
| transconductor | `xschem/bmx_gm.sch` | in `layout/bmx_core.tcl` | RF G TAIL VBG VSS |
| switching pair | `xschem/bmx_sw.sch` | in `layout/bmx_core.tcl` | OUTP OUTN LOGP LOGN TAIL VSS |
| loads | `xschem/bmx_load.sch` | in `layout/bmx_core.tcl` | VDD OUTP OUTN |
| bleeder into TAIL | `xschem/bmx_bleed.sch` | in `layout/bmx_core.tcl` | VDD VBP TAIL |
| core (gm, switches, loads, bleeder), drawn | `netlist/bmx_core.spice` (its LVS schematic) | `layout/bmx_core.tcl` | VDD VSS RF VBG VBP LOGP LOGN IFP_C IFN_C |
| LO buffer and switch replica, drawn | `xschem/bmx_lobuf.sch` | `layout/bmx_lobuf.tcl` | LOP LON LOGP LOGN VBN VDD VSS |
| bias, drawn | `xschem/bmx_bias.sch` | `layout/bmx_bias.tcl` | IREF VBN VBG VSFB VBP VDD VSS |
| IF source follower, drawn (one layout, both sides) | `xschem/bmx_sf.sch` | `layout/bmx_sf.tcl` | IN OUT VSFB VBN VDD VSS |
| whole mixer | `netlist/bmx_top.spice` | not drawn (the four blocks' wires between them carry estimated loads) | VDD VSS IREF RF LOP LON IFP IFN |

## Results

From the CI run of 2026-12-25: `bash .ci/run` on a clean clone of commit 5e44924, empty HOME, 8 cores:
**588 s**, exit 0. The datasheet, `doc/datasheet.md`, gives every figure of that run with its source
(generated from it by `doc/datasheet.py`). The same CI on a clean clone of commit 33b7f0c (documents, the
crossings' CSV, comments and the block check lobuf_check changed since) took 607 s, exit 0, with the same
verdicts and the same values.csv of both configurations and of the schematic side, but for five drift
figures of offset_settled in their seventh digit (for example -0.000739372 against -0.000739371 mV). The last
CI, on a clean clone of commit e34b8e3 (bmx_top_sch reuses bmx_top's wire-load subcircuit), took 582 s,
exit 0, with the same verdicts and values.csv, again but for offset_settled drifts in their seventh digit.
- `signoff run signoff/bmx_core.toml`: **SIGNOFF PASS** (the drawn core: DRC, LVS, row core_cg, the
  layout fault).
- `signoff run signoff/boumix.toml`: **SIGNOFF PASS**, all 23 rows met: every locked row of the
  specification and every project row, headroom under mismatch and the design targets among them.
- `signoff/pending` holds one item, not a row: the specification's own LU.b and wide-metal script,
  not built because signoff's DRC runs the kit's deck with exactly those rules (its reason stands there).

Sources: **extracted** is the whole mixer on transistors with the drawn core bmx_core extracted from its
layout (Magic, wiring capacitance, each MOS's fingers merged into one multi-finger device that keeps its
schematic name, `layout/fingers.py`), the bias, LO buffer and followers as xschem schematics with estimated
wire loads between them and the core; **schematic** is the same with the core's schematic (the mix_sch
bench of cg_design_target, and CI's side run `signoff sim signoff/boumix.toml mix iip3 lo_only headroom nf
--schematic`, tabled by `doc/tables.py`); **model** is `model/mixer.py` on parameters that
`model/bench.py` simulates at the corner. Corners: tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot
(1.08 V, 105 C), ff_cold (1.32 V, -40 C), ff_hot (1.32 V, 105 C), slow ones with rppd and MIM at wcs, fast
at bcs; the gain, IIP3, noise, headroom and model rows also at 1.08 and 1.32 V at every corner. Where the
tt column has two figures they are 1.08 / 1.32 V. The crossings column is `make crossings` on commit
a547f0c, whose circuit is that of the CI run (the commits between them change documents, CSVs, plots and the
block check lobuf_check, which no row reads).

| row | limit | tt | worst, extracted core (where) | worst, schematic core (where) | worst at the crossings (where) | status |
|---|---|---|---|---|---|---|
| cg_typical | >= 10 dB | 12.53 dB | - | 12.35 dB | - | met |
| cg_corners | >= 8 dB | 12.27 / 12.74 dB | 10.26 dB (ff_hot, 1.08 V) | 10.06 dB (ff_hot, 1.08 V) | 9.72 dB (ss, bcs, 105 C, 1.08 V) | met |
| iip3 | >= -10 dBm | -3.66 / -2.90 dBm | -4.49 dBm (ff_cold, 1.08 V) | -3.82 dBm (ff_cold, 1.08 V) | -5.02 dBm (ff, wcs, 105 C, 1.08 V) | met |
| nf_ssb (estimate) | <= 14 dB | 8.33 / 8.22 dB | 9.12 dB (ff_hot, 1.08 V) | 9.14 dB (ff_hot, 1.08 V) | - | met |
| lo_leakage, worst of 30 seeds | <= -55 dBm | -69.16 dBm (seed 7) | - | -69.75 dBm (seed 7) | - | met |
| if_offset, untrimmed, 3 sigma of 30 seeds | +-20 mV | mean -+ 3 sigma -3.76 to +3.87 mV | - | 3.76 mV | - | met |
| power, 1.2 V 27 C | <= 11 mW | 9.62 mW | - | 9.62 mW | - | met |
| model_agreement, cg_error_db | +-1 dB | -0.04 dB | -0.09 dB (ff_cold) | - | - | met (model against extracted) |
| p1db_stretch (stretch) | >= -18 dBm | -11.87 dBm | -13.92 dBm (ss_cold) | - | - | met (model), gates nothing |
| nf_stretch (stretch, estimate) | <= 11 dB | 8.33 / 8.22 dB | 9.12 dB (ff_hot, 1.08 V) | 9.14 dB (ff_hot, 1.08 V) | - | met, gates nothing |
| project: model_agreement_supply | +-1 dB | -0.02 / -0.05 dB | -0.09 dB (ff_cold, 1.32 V) | - | - | met (model against extracted) |
| project: cg_model, the model's gain | >= 8 dB | 12.50 dB | 10.76 dB (ff_hot) | - | - | met (model) |
| project: headroom_gm | >= 0.05 V | 0.077 / 0.105 V | 0.074 V (ss_hot, 1.08 V) | 0.069 V (ss_hot, 1.08 V) | 0.070 V (ss, bcs, -40 C, 1.08 V) | met |
| project: headroom_gm_mismatch, 8 seeds | >= 0.05 V | - | 0.065 V (ss_hot, 1.08 V, seed 3) | 0.060 V (ss_hot, seed 3) | - | met |
| project: headroom_switch | >= 0.05 V | 0.173 / 0.388 V | 0.102 V (ss_hot, 1.08 V) | 0.100 V (ss_hot, 1.08 V) | 0.051 V (ff, wcs, 105 C, 1.08 V) | met |
| project: headroom_switch_mismatch, 8 seeds | >= 0.05 V | - | 0.053 V (ss_hot, 1.08 V, seed 8) | 0.051 V (ss_hot, seed 8) | - | met |
| project: replica_share | >= 0.2 | 0.343 / 0.322 | 0.312 (ff_cold, 1.32 V) | 0.312 (ff_cold, 1.32 V) | 0.313 (ff, wcs, -40 C, 1.32 V) | met |
| project: replica_share_mismatch, 8 seeds | >= 0.2 | - | 0.291 (ss_cold, 1.32 V, seed 4) | 0.291 | - | met |
| project: headroom_sink | >= 0.05 V | 0.234 / 0.446 V | 0.170 V (ss_cold, 1.08 V) | 0.166 V (ss_cold, 1.08 V) | 0.200 V (ss, bcs, -40 C, 1.08 V) | met |
| project: headroom_sink_two_tone | >= 0.05 V | 0.183 / 0.392 V | 0.109 V (ss_cold, 1.08 V) | 0.102 V (ss_cold, 1.08 V) | 0.144 V (ss, bcs, -40 C, 1.08 V) | met |
| project: offset_settled, drift, 30 seeds | +-0.5 mV | - | 0.007 mV (seed 7) | 0.007 mV (seed 7) | - | met |
| project: cg_design_target | >= 9.5 dB | 12.10 / 12.56 dB | - | 10.06 dB (ff_hot, 1.08 V) | - | met (schematic, mix_sch) |
| project: iip3_design_target | >= -6 dBm | -3.66 / -2.90 dBm | -4.49 dBm (ff_cold, 1.08 V) | -3.82 dBm (ff_cold, 1.08 V) | -5.02 dBm (ff, wcs, 105 C, 1.08 V) | met |
| project: cg_tt_target, tt 1.2 V | >= 12.5 dB | 12.53 dB | - | 12.35 dB (not judged there) | - | met (extracted) |
| project: power_target, tt 1.2 V | <= 10 mW | 9.62 mW | - | 9.62 mW | - | met |
| bmx_core: core_cg, the core alone | >= 8 dB | 13.71 / 14.07 dB | 11.89 dB (ff_hot, 1.08 V) | - | 11.39 dB (ss, bcs, 105 C, 1.08 V) | met |

The switch's margin at the crossing of fast MOS, wcs passives, 105 C and 1.08 V is met by 0.7 mV without
mismatch; the crossings run no seeds (design notes X4).

**TAIL at the LO crossing over the supply** (mix, extracted core, least over the window, 1.08 V / 1.32 V):
tt 0.255 / 0.283 V, ss_cold 0.226 / 0.251 V, ss_hot 0.282 / 0.314 V, ff_cold 0.234 / 0.257 V, ff_hot
0.295 / 0.323 V: it moves 23 to 33 mV over the supply range at each corner (72 to 111 mV before the
replica's repair, design review DR-17), and M_GM's V_DS - V_dsat at the crossing is 0.074 to 0.083 V at
1.08 V over the five corners.

**Figure of merit** CG + IIP3 - NF - 10 log10(P / 1 mW), each term at the same point (mix, iip3, nf on the
extracted core): -8.9 dB at tt 1.08 V (12.27 dB, -3.66 dBm, 8.33 dB, 8.34 mW) and -8.8 dB at tt 1.32 V;
least -11.7 dB at ff_hot 1.08 V (10.26 dB, -3.24 dBm, 9.12 dB, 9.01 mW). Power at tt, 1.2 V: 9.62 mW.

Conversion gain at every corner and supply end, and what the extraction costs (extracted minus schematic
core, same run, mix):

| corner, supply | schematic core (dB) | extracted core (dB) | extraction's cost (dB) |
|---|---|---|---|
| tt 1.2 V | 12.35 | 12.53 | +0.18 |
| tt 1.08 / 1.32 V | 12.10 / 12.56 | 12.27 / 12.74 | +0.17 / +0.18 |
| ss_cold 1.08 / 1.32 V | 13.76 / 14.16 | 13.91 / 14.32 | +0.16 / +0.16 |
| ss_hot 1.08 / 1.32 V | 10.94 / 11.47 | 11.05 / 11.58 | +0.11 / +0.12 |
| ff_cold 1.08 / 1.32 V | 12.88 / 13.29 | 13.11 / 13.52 | +0.23 / +0.23 |
| ff_hot 1.08 / 1.32 V | 10.06 / 10.61 | 10.26 / 10.81 | +0.20 / +0.21 |

The extraction raises the gain by 0.11 to 0.23 dB: the switches' drain and source straps side by side
(83 fF from TAIL to each IF node, each switch's C_ds) give +0.29 dB at tt 1.08 V, the rest of the wiring
-0.11 dB, as before the bleeder (design notes E2, from runs outside CI); I_D does not move with them, so the
mechanism was not the one the design review supposed, and it was not examined further.

**The drawn core** (`layout/bmx_core.tcl`, Magic, the kit's generators), with the bleeder beside M_GM:
151.1 x 63.4 um, **9582 um^2**, 439 fF of wiring; DRC clean in the kit's KLayout deck, LVS match. The
picture is drawn by `layout/render.py` from the GDS that `make layout` writes.

![bmx_core layout](doc/bmx_core_layout.png)

**Planted faults** (each a patch that signoff applies to a copy; same run):
- `tests/faults/load_length_slip.patch` (circuit, boumix): the loads 42.4 um long, not 4.24 um, in the
  schematic and the layout script; caught by cg_typical, -14.70 dB at tt.
- `tests/faults/coupling_cap_slip.patch` (circuit, boumix, moves the model): the followers' C_AC
  entered 6.4 x 6.4 um, not 64 x 64 um; the model's gain falls to -2.10 dB at ff_hot and 2.79 dB at
  best; caught by cg_model at all five corners.
- `tests/faults/core_drain_via_slip.patch` (layout, bmx_core): one switch's drain strap without its
  via; caught by LVS ('sg13_lv_nmos: 15 in the layout, 3 in the schematic ...').

Long sweeps (`make sweeps` on commit a49396a's sources, whose circuit is that of the CI run: 7.5 min at
JOBS=8, every point ok; CSVs in doc/results/, each naming its run): gain at tt 12.24 / 12.53 / 12.63 dB at
-6 / 0 / +6 dBm of LO; 13.38 / 12.53 / 8.65 dB at 10 / 100 / 300 MHz IF; IIP3 at tt -4.59 / -3.17 /
-1.70 dBm at -6 / 0 / +6 dBm of LO; transistor compression at -15 dBm 0.60 dB at tt and 1.23 dB at
ss_cold (P1dB about -15.6 dBm there, the model's -13.9 dBm). Plots: doc/gain_vs_rf.png, doc/corners.png,
doc/sweep_*.png (in the datasheet).

Tests: `make test`, 140 passed (the measurement code, the model and the extraction's renaming). What is
open stands in `signoff/pending` with its reason; design failures met are in `doc/design-notes.md`, each
design review finding with its failing case and covering run in `doc/design_review.rst`. The
specification asks for no logic: there is no logic bench or flow.

## Benches

Plain ngspice decks in `benches/` (each opens with its title line); `measure/post.py BENCH` reads what a deck
writes and prints its figures. Conditions common to the system benches (`benches/fixture.inc`): the corner's
supply, 100 uA into IREF, the LO a differential 900 MHz sine of 0 dBm per side behind 50 ohm, RF behind
50 ohm, the IF load 2 kohm differential with 0.3 pF a side; every transient starts from the operating point.

| bench | what it runs | what it prints |
|---|---|---|
| `mix` (`mix.sp`, `mix_body.inc`) | the whole mixer (bmx_top), RF -30 dBm at 1 GHz; FFT over two whole 10 ns IF periods after 60 ns | cg_db (differential IF at the output over v(G)), cg_ifc_db (at IFP_C, IFN_C), power_mw, tail_min and tail_on (TAIL's least and most), sink_vds_margin (the follower sinks' V_DS - V_dsat, least of both), ifc_swing and ifc_trough (IFP_C about its mean, and its least), the IF spectrum's main tones |
| `mix_sch` | mix on bmx_top_sch, the core's schematic (the design target cg_design_target) | as mix |
| `headroom` | mix's conditions; reads devices inside the core and the LO buffer by their schematic names | id_ma, tail_min, gm_vds_margin (M_GM's V_DS - V_dsat, least, at the LO crossing), sw_vds_ov (the conducting switch's V_DS - V_ov, least, at the IF trough), ifc_swing, ifc_trough, cg_db, replica_share (I(M_F) / I(M_S2) in bmx_lobuf), vrt |
| `iip3` | two -30 dBm tones at 1000 and 1010 MHz; FFT over one 100 ns period after 60 ns | iip3_dbm = P_in + (P_fund - P_IM3)/2 at 100/90 and 110/120 MHz, the worse side; iip3_low_dbm, iip3_high_dbm, ifc_swing, sink_vds_margin |
| `nf` | .noise by device at the balanced operating point (LO at 0 V), and a short transient for CG and s_x | nf_ssb_db = 10 log10[(pi^2/4) F_rf + (N_if + s_x N_x)/(CG^2 S_rs,G)], an estimate: F_rf the RF-side devices (source, R_B, C_C, M_GM, the bleeder) over the source at 1 GHz, N_if loads, coupling, followers and bias at 100 MHz, N_x switches and LO chain at 100 MHz, s_x the share of the LO period with both switches on; f_bleeder, share_bleeder_of_f_rf, h_if_db and if_pole_mhz (the IF node at 100 MHz against 1 MHz), id_op_ma and id_avg_ma (I_D at the .noise point and with the LO running), nf_cg_db |
| `lo_only` | LO on, the RF source at 0 V; the last two IF periods, five coupling time constants after the start; 30 mismatch seeds | leak_dbm (the LO at the RF port), offset_mv (the differential IF DC offset), offset_drift_mv (its drift over the window) |
| `model` (`model/bench.py`) | block runs at the corner (hold, lo, commute, cds, rf, tail, clip, follower, gamma) and the whole mixer over the RF power (-30 to -5 dBm at the corner's own supply, -30 dBm at the other supply ends) | cg_model_db and its factors (cg_gm_rl_db, cg_eta_sw_db, cg_eta_tail_db, cg_h_if_db, cg_z_dc_db, cg_a_out_db), cg_circuit_db, cg_error_db, iip3_model_dbm, nf_model_db, offset_3sigma_mv, leak_worst30_dbm, p1db_dbm (the model's), circuit_gain_*dbm_db, p1db_circuit_dbm and p1db_error_db (the transistors'), param_* with the run each came from |
| `core` (signoff/bmx_core.toml) | the drawn core alone, extracted, among the other blocks' schematics, as mix | cg_ifc_db (the row core_cg), cg_db, tail_min, tail_on, ifc_swing, ifc_trough |
| `lobuf_block` (signoff/bmx_lobuf.toml) | the drawn LO buffer alone, extracted, driving the core's schematic as in the whole mixer, RF quiet; ten LO periods after 60 ns | gm_vds_margin (the row lobuf_gm_headroom), amp_logp, vgb, vrt, cross_share, i_lobuf_ma, tail_min |
| `sf_block` (signoff/bmx_sf.toml) | both drawn followers, extracted, on the bias's schematic, each IN from the IF node's Thevenin equivalent, into the IF load | h_ac_db (the row sf_h_ac), a_sf_db, sink_vds_margin, i_sf_ma, vout_dc, vgate_dc |
| `bias_block` (signoff/bmx_bias.toml) | the drawn bias, extracted, among the other blocks' schematics, LO on, RF quiet; means over 20 LO periods after 40 ns | i_bias_ma (the row bias_current), vbn, vbg, vsfb, vbp, i_sink_ma, i_gm_ma, i_bleed_ma |
| `lobuf_check`, `bias_sf_check` (`benches/blocks/`) | design checks of the LO buffer on the switch pair and of the bias with the followers (no row reads them) | i_lobuf_ma, vgb, vtgt, amp_logp, cross_share, tail_min, tail_on, id_ma; i_bias_ma, i_sf_ma, vbn, vbg, vsfb, vout_dc, the VSFB replica's levels, margins with swing, a_sf_db, h_ac_db, the follower's input load |
| `sw_mix`, `sw_iip3`, `sw_tones` (`benches/sweeps/`) | mix and iip3 with the swept quantity as a deck parameter (make sweeps; no row reads them) | cg_db, cg_ifc_db, a_if_mv, a_rf_mv, power_mw; iip3_dbm at each side; the output's tones every 10 MHz |

## Tools the project needs

- `signoff`, the project's tested sign-off (installed on the machine; `signoff help`). Only a last
  line **SIGNOFF PASS** is signed off. While rows stand in `signoff/pending` a run ends SIGNOFF OPEN
  at best, which CI accepts and which is not a sign-off.
- xschem, ngspice 45, Magic and the IHP SG13G2 kit under `$PDK_ROOT`; KLayout's Python module
  (`$PYTHON_EXE`, for EXTBlock over the rppd and the layout picture); Python 3 with numpy, scipy,
  pytest and matplotlib in a venv under `build/venv` (`make venv` makes it; .ci/run and the Makefile use
  it, and nothing is installed into the system Python); make, patch and coreutils (.ci/run installs them
  by apt when missing).

## Use

Set-up on a fresh machine, then the main job and the tests:

    make venv    # a venv under build/ with numpy, scipy, pytest and matplotlib
    make mix     # the whole mixer at typical (netlists and draws the core first): gain, power, IF tones
    make test    # the tests (the README's test command): the venv's python -m pytest -q tests

`make netlist` netlists the xschem leaves into `build/xschem/`; `make layout` draws the four blocks into
`build/layout/CELL.gds` (bmx_core, bmx_lobuf, bmx_sf, bmx_bias; each script sources `layout/procs.tcl`), adds
EXTBlock over their rppd and writes the extractions that the benches simulate, `build/layout/CELL.ext.spice`
(all generated, not committed); `make layout-png` draws their pictures into doc/.
`signoff sim signoff/boumix.toml BENCH --corner tt` runs one bench (mix, mix_sch, headroom, iip3, nf,
lo_only, model, or the block checks lobuf_check, bias_sf_check) at one corner while designing (with
`export PATH=$PWD/build/venv/bin:$PATH`, so that the benches' post scripts find their packages); `make model` runs
the model bench at tt, `make core` the drawn core's own bench (`signoff/bmx_core.toml`); `signoff sim
signoff/bmx_lobuf.toml lobuf_block --corner tt` (and `bmx_sf.toml sf_block`, `bmx_bias.toml bias_block`) the
other drawn blocks' own benches.
`JOBS=8 make sweeps` runs the long sweeps and the model's sweeps into doc/results/ and draws their plots
(7.5 min on 8 cores); `JOBS=4 make crossings` runs mix, iip3, headroom, the core's bench and the block
checks at the eight corner crossings into doc/results/crossings.csv (2 min); `make plots RUN="..."` and `make datasheet RUN="..."` draw doc/gain_vs_rf.png and
doc/corners.png and write doc/datasheet.md from a CI run's build folder. `bash .ci/run` is the CI:
netlist, layout, tests, then `signoff run` on each configuration in `signoff/` and the schematic side of
the table above, side by side, failing on SIGNOFF FAIL or ERROR or a missing table entry.

## Layout of the repository

- `xschem/` leaf schematics; `netlist/` the levels above; `layout/` the four blocks' Magic scripts and the
  procedures they share, the EXTBlock step, the extraction for simulation (`extract.tcl`, `fingers.py`) and the
  pictures' generator; `benches/` system benches,
  `benches/blocks/` block checks, `benches/sweeps/` the sweeps' benches; `model/mixer.py` the model,
  `model/bench.py` its bench, `measure/measure.py` measurement code (FFT gain, IIP3, the NF sum),
  `measure/post.py` and `measure/sweep_post.py` the benches' figures; `tests/` pytest, `tests/cases/`
  inputs the project writes, `tests/faults/` planted faults; `signoff/` configurations (boumix, and one per drawn
  block; `signoff/blocks/corners.toml` the blocks' corners), the locked limits' copies, the pending list; `doc/` datasheet (and its generator and template), design notes,
  review table, plots and their generators, `doc/results/` the sweeps' and the crossings' CSVs, their
  generators and the crossings' configurations (outside `signoff/`, so CI does not run them), `doc/tables.py`.
