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

From the CI run of 2026-12-25: `bash .ci/run` on a clean clone of commit 7b68c12, empty HOME, 8 cores:
**758 s**, exit 0. The datasheet, `doc/datasheet.md`, gives every figure of that run with its source
(generated from it by `doc/datasheet.py`). The commits after it change documents (this README, the
datasheet, the design notes, the review table, the wording of signoff/pending, the crossings' and corners' CSVs
and plots) and code that does not change the figures: the model bench writes its two RF-tone decks from one
function (the decks checked byte-identical), the post scripts share their command line, the load rows and the
ABBA quads' gate lines of bmx_core and bmx_lobuf are drawn by procedures of layout/procs.tcl (every extraction
checked unchanged), and the transistors' P1dB sweep keeps the points around the fall (-30, -16, -14, -12, -10,
-5 dBm; the P1dB of each corner is read between the same two points as before). The last CI, on a clean clone of
commit 00e5b78, took 776 s, exit 0, with the same verdicts and the same values.csv of every configuration and of
the schematic side, but for seven offset_settled drifts and four bias_current figures in their sixth or seventh
digit (for example 0.2037579 against 0.2037627 mA), and the same P1dB at every corner; the CI runs between
(e5009de, 23b37ff, 122da85: 759, 809 and 872 s, exit 0) gave the same.
- `signoff run signoff/boumix.toml`: **SIGNOFF OPEN**, 23 of 24 rows met: every locked row of the
  specification and every project row but p1db_agreement (the model's P1dB against the transistors', pending).
- `signoff run signoff/bmx_core.toml`: **SIGNOFF PASS** (the drawn core: DRC, LVS, row core_cg, the layout fault).
- `signoff run signoff/bmx_lobuf.toml`, `bmx_sf.toml`, `bmx_bias.toml`: **SIGNOFF OPEN** each: DRC clean, the
  extraction, the block's own row met at every corner and both supply ends; LVS open as a 'tool:' item
  (signoff refuses the schematic's isolated p-well, isolbox, before comparing; see below).
- `signoff/pending` holds five items: the three LVS items ('tool:'), the row p1db_agreement (missed after
  three recorded attempts, design notes M7), and the specification's own LU.b and wide-metal script, not built
  because signoff's DRC runs the kit's deck with exactly those rules. Each stands there with its reason.

Sources: **extracted** is the whole mixer on transistors with all four leaves drawn and extracted from their
layouts (Magic, wiring capacitance, each MOS's fingers merged into one multi-finger device that keeps its
schematic name, `layout/fingers.py`), the top level's wires between them with estimated loads (no top layout
is drawn); **schematic** is the same benches with every leaf's schematic (CI's side run `signoff sim
signoff/boumix.toml mix iip3 lo_only headroom nf --schematic --samples 8`, tabled by `doc/tables.py`: the
mismatch rows over 8 seeds, lo_only's seeds 1 to 8 of the 30 that boumix runs); **model** is
`model/mixer.py` on parameters that `model/bench.py` simulates at the corner on the extracted leaves.
Corners: tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 105 C), ff_cold (1.32 V, -40 C), ff_hot
(1.32 V, 105 C), slow ones with rppd and MIM at wcs, fast at bcs; the gain, IIP3, noise, headroom and model
rows also at 1.08 and 1.32 V at every corner. Where the tt column has two figures they are 1.08 / 1.32 V. The
extraction's cost is the extracted figure less the schematic's at the extracted run's worst point ('-' where
the schematic side does not run that point).

| row | limit | tt | worst, extracted (where) | worst, schematic (where) | extraction's cost there | status |
|---|---|---|---|---|---|---|
| cg_typical | >= 10 dB | 12.58 dB | 12.58 dB (tt) | 12.57 dB (tt) | +0.01 dB | met |
| cg_corners | >= 8 dB | 12.31 / 12.80 dB | 10.27 dB (ff_hot, 1.08 V) | 10.26 dB (ff_hot, 1.08 V) | +0.01 dB | met |
| iip3 | >= -10 dBm | -4.07 / -3.45 dBm | -4.94 dBm (ff_cold, 1.08 V) | -3.98 dBm (ss_cold, 1.08 V) | -0.96 dBm | met |
| nf_ssb | <= 14 dB | 8.47 / 8.33 dB | 9.25 dB (ff_hot, 1.08 V) | 9.12 dB (ff_hot, 1.08 V) | +0.13 dB | met |
| lo_leakage | <= -55 dBm | - | -69.46 dBm (tt, seed 7) | -69.75 dBm (tt, seed 7) | +0.29 dBm | met |
| if_offset | -20 to 20 mV | - | -3.75 mV (tt, 3sigma of 30 samples) | -2.48 mV (tt, 3sigma of 8 samples) | - | met |
| power | <= 11 mW | 9.61 mW | 9.61 mW (tt) | 9.62 mW (tt) | -0.01 mW | met |
| model_agreement | -1 to 1 dB | -0.28 dB | -0.32 dB (ff_cold) | - | - | met (model) |
| p1db_stretch | >= -18 dBm | -12.61 dBm | -14.34 dBm (ss_cold) | - | - | met, stretch (gates nothing) (model) |
| nf_stretch | <= 11 dB | 8.47 / 8.33 dB | 9.25 dB (ff_hot, 1.08 V) | 9.12 dB (ff_hot, 1.08 V) | +0.13 dB | met, stretch (gates nothing) |
| project: model_agreement_supply | -1 to 1 dB | -0.27 / -0.28 dB | -0.32 dB (ff_cold, 1.32 V) | - | - | met (model) |
| project: p1db_agreement | -1 to 1 dB | 1.26 dB | 2.39 dB (ss_hot) | - | - | **missed**, pending (model) |
| project: cg_model | >= 8 dB | 12.32 dB | 10.58 dB (ff_hot) | - | - | met (model) |
| project: headroom_gm | >= 0.05 V | 0.075 / 0.103 V | 0.072 V (ss_hot, 1.08 V) | 0.069 V (ss_hot, 1.08 V) | +0.003 V | met |
| project: headroom_gm_mismatch | >= 0.05 V | - | 0.062 V (ss_hot, 1.08 V, seed 3) | 0.059 V (ss_hot, 1.08 V, seed 3) | +0.003 V | met |
| project: headroom_switch | >= 0.05 V | 0.177 / 0.392 V | 0.106 V (ss_hot, 1.08 V) | 0.088 V (ss_hot, 1.08 V) | +0.018 V | met |
| project: headroom_switch_mismatch | >= 0.05 V | - | 0.056 V (ss_hot, 1.08 V, seed 8) | 0.038 V (ss_hot, 1.08 V, seed 8) | +0.018 V | met |
| project: replica_share | >= 0.2 | 0.343 / 0.322 | 0.312 (ff_cold, 1.32 V) | 0.312 (ff_cold, 1.32 V) | +0.000 | met |
| project: replica_share_mismatch | >= 0.2 | - | 0.291 (ss_cold, 1.32 V, seed 4) | 0.291 (ss_cold, 1.32 V, seed 4) | +0.000 | met |
| project: headroom_sink | >= 0.05 V | 0.237 / 0.449 V | 0.172 V (ss_cold, 1.08 V) | 0.161 V (ss_cold, 1.08 V) | +0.011 V | met |
| project: headroom_sink_two_tone | >= 0.05 V | 0.185 / 0.395 V | 0.111 V (ss_cold, 1.08 V) | 0.096 V (ss_cold, 1.08 V) | +0.015 V | met |
| project: offset_settled | -0.5 to 0.5 mV | - | 0.007 mV (tt, seed 7) | 0.007 mV (tt, seed 7) | +0.000 mV | met |
| project: cg_design_target | >= 9.5 dB | 12.15 / 12.64 dB | 10.08 dB (ff_hot, 1.08 V) | - | - | met (the core's schematic, mix_sch) |
| project: iip3_design_target | >= -6 dBm | -4.07 / -3.45 dBm | -4.94 dBm (ff_cold, 1.08 V) | -3.98 dBm (ss_cold, 1.08 V) | -0.96 dBm | met |
| project: cg_tt_target | >= 12.5 dB | 12.58 dB | 12.58 dB (tt) | 12.57 dB (tt) | +0.01 dB | met |
| project: power_target | <= 10 mW | 9.61 mW | 9.61 mW (tt) | 9.62 mW (tt) | -0.01 mW | met |

The drawn blocks, each signed off on its own (`signoff/CELL.toml`, kind analog, the same run; areas are the
bounding boxes, the four together **65281 um^2**; pictures by `layout/render.py` in the datasheet):

| block | area (um^2) | wiring (fF) | DRC | LVS | its own row | tt | worst (where) | status |
|---|---|---|---|---|---|---|---|---|
| bmx_core | 9470 | 439 | clean | match | core_cg >= 8 dB | 13.92 / 14.29 dB | 12.09 dB (ff_hot, 1.08 V) | met |
| bmx_lobuf | 40339 | 458 | clean | open: pending ('tool:') | lobuf_gm_headroom >= 0.05 V | 0.100 / 0.127 V | 0.094 V (ss_hot, 1.08 V) | met |
| bmx_sf | 6076 | 213 | clean | open: pending ('tool:') | sf_h_ac >= -0.6 dB | -0.364 / -0.360 dB | -0.418 dB (ff_hot, 1.08 V) | met |
| bmx_bias | 9396 | 98 | clean | open: pending ('tool:') | bias_current <= 0.25 mA | 0.199 / 0.211 mA | 0.219 mA (ff_hot, 1.32 V) | met |

LVS of bmx_lobuf, bmx_sf and bmx_bias: signoff takes the kit's KLayout deck for their isolated p-wells and
then refuses the schematic's isolbox ('neither a defined subcircuit nor a device of the kit'), so the layout is
not compared there. Standing in: `make layout` stops unless layout/fingers.py matches every schematic device to
exactly one extracted device on the same nets with the same W and L (within 1 %), and signoff's own netgen
comparison of that extraction (the isolbox carried over) with the schematic printed 'Circuits match uniquely'
for all three (design notes T1).

Conversion gain at every corner and supply end, extracted against schematic (mix, same run):

| corner, supply | schematic (dB) | extracted (dB) | extraction's cost (dB) |
|---|---|---|---|
| tt 1.2 V | 12.57 | 12.58 | +0.01 |
| tt 1.08 / 1.32 V | 12.31 / 12.78 | 12.31 / 12.80 | +0.00 / +0.02 |
| ss_cold 1.08 / 1.32 V | 13.98 / 14.39 | 13.97 / 14.39 | -0.01 / -0.00 |
| ss_hot 1.08 / 1.32 V | 11.15 / 11.69 | 11.08 / 11.63 | -0.08 / -0.06 |
| ff_cold 1.08 / 1.32 V | 13.09 / 13.51 | 13.16 / 13.59 | +0.07 / +0.08 |
| ff_hot 1.08 / 1.32 V | 10.26 / 10.82 | 10.27 / 10.86 | +0.01 / +0.04 |

The extraction moves the gain by -0.08 to +0.08 dB; the largest single cost is IIP3's, about 1 dB at ff_cold
1.08 V (the schematic's worst is at ss_cold): it was not examined further, and iip3_design_target holds with
1.06 dB to spare. The switch's margin at the IF trough (headroom_switch_mismatch) is 0.056 V extracted and
0.038 V on the schematics (ss_hot, 1.08 V, seed 8), below the 0.05 V budget there: the drawn LO buffer's gate swing is lower
(lobuf_block, extracted: 0.18 to 0.23 V a side; 0.20 / 0.22 V at tt, 1.08 / 1.32 V, on its schematic), which
lowers the conducting switch's overdrive at the trough; that cause was not checked at the seed itself. The row
is judged on the extracted mixer, and R_L was raised 3 % on the margin the extraction gave, to hold cg_tt_target
(design notes G1): the schematic alone no longer meets the switch's budget under mismatch.

**The model against the transistors** (model bench, same run): cg_error_db -0.32 to -0.21 dB over the corners and
supply ends. P1dB, model and transistors (mix's circuit swept -30 to -5 dBm in the bench), dBm:

| corner | model | transistors | model less transistors (dB) |
|---|---|---|---|
| tt | -12.61 | -13.87 | +1.26 |
| ss_cold | -14.34 | -15.84 | +1.50 |
| ss_hot | -12.65 | -15.04 | +2.39 |
| ff_cold | -13.14 | -14.00 | +0.86 |
| ff_hot | -10.91 | -12.48 | +1.57 |

The transistors compress earlier than the model at every corner, by more than the 1 dB that p1db_agreement
allows at four of the five: read P1dB from the transistors' column (design notes M7).

**Planted faults** (each a patch that signoff applies to a copy; same run):
- `tests/faults/load_length_slip.patch` (circuit, boumix): the loads 42.4 um long, not 4.24 um, in the
  schematic and the layout script; caught by cg_typical, -15.76 dB at tt.
- `tests/faults/coupling_cap_slip.patch` (circuit, boumix, moves the model): the followers' C_AC entered
  6.4 x 6.4 um, not 64 x 64 um, in the schematic and bmx_sf's layout script; caught by cg_model at all five
  corners (-2.42 to 2.54 dB).
- `tests/faults/core_drain_via_slip.patch` (layout, bmx_core): one switch's drain strap without its via;
  caught by LVS ('sg13_lv_nmos: 15 in the layout, 3 in the schematic ...').

The corner crossings and the long sweeps (outside CI): `JOBS=6 make crossings` on commit 7b68c12's sources
(1.5 min, every point ok, doc/results/crossings.csv; slow MOS with bcs passives and fast MOS with wcs passives,
each at -40 and 105 C and at 1.08 and 1.32 V, the four leaves extracted, no mismatch) gives the whole mixer's
gain 9.73 dB at worst (slow, bcs, 105 C, 1.08 V), IIP3 -5.28 dBm (slow, bcs, -40 C, 1.08 V), the switch's margin
at the IF trough 0.053 V (fast, wcs, 105 C, 1.08 V), M_GM's 0.068 V and the core's own gain 11.60 dB: every row
that they run holds there. Long sweeps (`make sweeps` on commit a49396a,
before the R_L change and with only the core drawn; CSVs in doc/results/, each naming its run, plotted in the
datasheet) are not rerun on this design.

Tests: `make test`, 144 passed (the measurement code, the model, and the extraction's renaming and size
check). What is open stands in `signoff/pending` with its reason; design failures met are in
`doc/design-notes.md`, each design review finding with its failing case and covering run in
`doc/design_review.rst`. The specification asks for no logic: there is no logic bench or flow.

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
| `model` (`model/bench.py`) | block runs at the corner (hold, lo, commute, cds, rf, tail, clip, follower, gamma) and the whole mixer at -30 dBm, over the RF power (-30 to -5 dBm) where p1db_sweep = 1 (the row p1db_agreement) | cg_model_db and its factors (cg_gm_rl_db, cg_eta_sw_db, cg_eta_tail_db, cg_h_if_db, cg_z_dc_db, cg_a_out_db), cg_circuit_db, cg_error_db, iip3_model_dbm, nf_model_db, offset_3sigma_mv, leak_worst30_dbm, p1db_dbm (the model's), circuit_gain_*dbm_db, p1db_circuit_dbm and p1db_error_db (the transistors'), param_* with the run each came from |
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
