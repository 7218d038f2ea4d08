# BOUMIX

BOUMIX is the 1 GHz receive downconversion mixer of an industrial wireless sensor-hub chip: a
single-balanced active mixer on IHP SG13G2 `sg13_lv` MOS at 1.2 V (1.08 to 1.32 V, -40 to 105 C).
RF at 1 GHz from a 50 ohm source and a differential 900 MHz LO (0 dBm per side into 50 ohm) give a
100 MHz IF, buffered into 2 kohm differential with 0.3 pF per side. It is product IP: six leaf
blocks as xschem schematics, hand-written SPICE above them, plain ngspice benches, measurement
code in Python, signed off by `signoff`.

What sets it apart: every DC level of the core is set by a replica of the device it protects, so
that the load drop gets the headroom that 1.08 V leaves. The IF followers are AC-coupled (the core's
IF common mode need not sit above a follower's V_GS and its sink), and the switch gates are
AC-coupled from the LO buffer and biased at V_GB, the V_GS of a diode-connected switch finger at
the switch's crossing current density stacked on an rppd that drops the TAIL target.

## Block diagram

```
 VDD ──┬──────────── bmx_load: R_L (rppd) and C_F (cap_cmim) per side to VDD ─────────┐
       │                    IFP_C                       IFN_C                         │
       │                      └── bmx_sw: M_SWP, M_SWN ───┘          IFP_C ─ bmx_sf ─ IFP
 LOP,LON ─ bmx_lobuf ─ C_LO ─┬─ LOGP, LOGN                           IFN_C ─ bmx_sf ─ IFN
 (50 ohm, 0 dBm/side)  R_GB from V_GB (switch replica)  TAIL          (C_AC, R_AC to VSFB,
                                                          │            isolated p-well, sink on VBN)
 RF ─ C_C ─┬─ G ──────────────────────────── bmx_gm: M_GM (common source)
 (50 ohm)  R_B (rppd) ─ VBG ─ bmx_bias ─ IREF (100 uA from the bench); VBN, VSFB
```

| block | file | ports |
|---|---|---|
| transconductor | `xschem/bmx_gm.sch` | RF G TAIL VBG VSS |
| switching pair | `xschem/bmx_sw.sch` | OUTP OUTN LOGP LOGN TAIL VSS |
| loads | `xschem/bmx_load.sch` | VDD OUTP OUTN |
| LO buffer and switch replica | `xschem/bmx_lobuf.sch` | LOP LON LOGP LOGN VBN VDD VSS |
| bias | `xschem/bmx_bias.sch` | IREF VBN VBG VSFB VDD VSS |
| IF source follower | `xschem/bmx_sf.sch` | IN OUT VSFB VBN VDD VSS |
| core (gm, switches, loads), drawn | `netlist/bmx_core.spice` (its LVS schematic), `layout/bmx_core.tcl` (Magic) | VDD VSS RF VBG LOGP LOGN IFP_C IFN_C |
| whole mixer | `netlist/bmx_top.spice` | VDD VSS IREF RF LOP LON IFP IFN |

## Results

From the CI run of 2026-12-25: `bash .ci/run` on a clean clone of commit 6008ea3, empty HOME,
8 cores: **216 s**, exit 0. The datasheet, `doc/datasheet.md`, gives every figure of that run with its
source (generated from it by `doc/datasheet.py`). The same CI on a clean clone of commit 3f3e438, which
adds only these documents and their generators, took 219 s, exit 0, and gave the same values.csv of
both configurations to the last digit. The last CI before this line, on a clean clone of commit 77b0972
(a docstring and unused imports of model/bench.py changed), took 230 s, exit 0; its values.csv equal
those above but for one model figure in its sixth digit (model_agreement_supply at tt, 1.32 V:
-0.211952 against -0.211945 dB).
- `signoff run signoff/bmx_core.toml`: **SIGNOFF PASS** (the drawn core: DRC, LVS, row core_cg, the
  layout fault).
- `signoff run signoff/boumix.toml`: **SIGNOFF OPEN**, not signed off: 14 of 17 rows met; open are
  three project rows missed at 1.08 V after three recorded attempts (below, and `signoff/pending`).
  Every locked row of the specification is met.

Sources: **extracted** is the whole mixer on transistors with the drawn core bmx_core extracted from its
layout (Magic, wiring capacitance, each MOS's fingers merged into one multi-finger device by
`layout/fingers.py`), the bias, LO buffer and followers as xschem schematics; **schematic** is the same
with the core's schematic (the headroom and nf benches, which probe inside the core's devices, and CI's
side run `signoff sim signoff/boumix.toml mix iip3 lo_only --schematic`, tabled by `doc/tables.py`);
**model** is `model/mixer.py` on parameters that `model/bench.py` simulates at the corner. Corners: tt
(1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 105 C), ff_cold (1.32 V, -40 C), ff_hot (1.32 V,
105 C), slow ones with rppd and MIM at wcs, fast at bcs; the gain, IIP3, noise, headroom and model rows
also at 1.08 and 1.32 V at every corner. Where the tt column has two figures they are 1.08 / 1.32 V.

| row | limit | tt | worst, extracted core (where) | worst, schematic core (where) | source | status |
|---|---|---|---|---|---|---|
| cg_typical | >= 10 dB | 11.98 dB | - | 11.79 dB | extracted | met |
| cg_corners | >= 8 dB | 11.62 / 12.31 dB | 9.35 dB (ff_hot, 1.08 V) | 9.15 dB (ff_hot, 1.08 V) | extracted | met |
| iip3 | >= -10 dBm | -5.01 / -0.48 dBm | -7.23 dBm (ff_hot, 1.08 V) | -7.38 dBm (ff_hot, 1.08 V) | extracted | met |
| nf_ssb (estimate) | <= 14 dB | 8.71 / 8.59 dB | - | 9.64 dB (ff_hot, 1.08 V) | schematic, estimate | met |
| lo_leakage, worst of 30 seeds | <= -55 dBm | -72.60 dBm (seed 23) | - | -72.37 dBm (seed 3) | extracted | met |
| if_offset, 3 sigma of 30 seeds | +-20 mV | mean -+ 3 sigma -2.89 to +4.96 mV | - | 4.20 mV | extracted | met |
| power, 1.2 V 27 C | <= 11 mW | 9.60 mW | - | 9.61 mW | extracted | met |
| model_agreement, cg_error_db | +-1 dB | -0.18 dB | -0.25 dB (ff_cold) | - | model against extracted | met |
| p1db_stretch (stretch) | >= -18 dBm | -11.72 dBm | -13.93 dBm (ss_cold) | - | model | met, gates nothing |
| nf_stretch (stretch, estimate) | <= 11 dB | 8.71 / 8.59 dB | - | 9.64 dB (ff_hot, 1.08 V) | schematic, estimate | met, gates nothing |
| project: model_agreement_supply | +-1 dB | -0.12 / -0.21 dB | -0.25 dB (ff_cold, 1.32 V) | - | model against extracted | met |
| project: cg_model, the model's gain | >= 8 dB | 11.80 dB | 10.10 dB (ff_hot) | - | model | met |
| project: headroom_gm | >= 0.05 V | 0.075 / 0.149 V | - | 0.054 V (ss_cold, 1.08 V) | schematic | met |
| project: headroom_switch | >= 0.05 V | 0.017 / 0.134 V | - | -0.042 V (ss_hot, 1.08 V) | schematic | pending after three attempts |
| project: headroom_sink | >= 0.05 V | 0.223 / 0.428 V | 0.162 V (ss_cold, 1.08 V) | 0.158 V (ss_cold, 1.08 V) | extracted | met |
| project: headroom_sink_two_tone | >= 0.05 V | 0.175 / 0.375 V | 0.106 V (ss_cold, 1.08 V) | 0.101 V (ss_cold, 1.08 V) | extracted | met |
| project: offset_settled | +-0.5 mV | - | -0.089 mV (seed 3) | -0.071 mV (seed 23) | extracted | met |
| project: cg_design_target | >= 9.5 dB | 11.43 / 12.10 dB | - | 9.15 dB (ff_hot, 1.08 V) | schematic | pending after three attempts |
| project: iip3_design_target | >= -6 dBm | -5.01 / -0.48 dBm | -7.23 dBm (ff_hot, 1.08 V) | -7.38 dBm (ff_hot, 1.08 V) | extracted | pending after three attempts |
| bmx_core: core_cg, the core alone | >= 8 dB | 13.06 / 13.65 dB | 11.00 dB (ff_hot, 1.08 V) | - | extracted | met |

Conversion gain at every corner and supply end, and what the extraction costs (extracted minus schematic
core, same run, mix):

| corner, supply | schematic core (dB) | extracted core (dB) | extraction's cost (dB) |
|---|---|---|---|
| tt 1.2 V | 11.79 | 11.98 | +0.20 |
| tt 1.08 / 1.32 V | 11.43 / 12.10 | 11.62 / 12.31 | +0.18 / +0.20 |
| ss_cold 1.08 / 1.32 V | 13.08 / 13.71 | 13.25 / 13.89 | +0.17 / +0.18 |
| ss_hot 1.08 / 1.32 V | 10.10 / 10.86 | 10.20 / 11.01 | +0.10 / +0.15 |
| ff_cold 1.08 / 1.32 V | 12.31 / 13.04 | 12.54 / 13.29 | +0.24 / +0.25 |
| ff_hot 1.08 / 1.32 V | 9.15 / 10.01 | 9.35 / 10.24 | +0.20 / +0.23 |

The extraction raises the gain by 0.10 to 0.25 dB: the switches' drain and source straps side by side
(83 fF from TAIL to each IF node) give +0.30 dB at tt, the rest of the wiring -0.11 dB (design notes,
M4); why a capacitance across a switch raises the gain was not examined further.

**The model against the transistors** (model bench in the same run, each corner at its own supply):
cg_error_db = CG_model - CG_circuit is -0.18 (tt), -0.19 (ss_cold), -0.03 (ss_hot), -0.25 (ff_cold),
-0.14 dB (ff_hot), and -0.25 to +0.06 dB over the ten supply points. P1dB from the model: -11.7 (tt),
-13.9 (ss_cold), -13.2 (ss_hot), -10.9 (ff_cold), -9.6 dBm (ff_hot). The transistors (make sweeps,
doc/results/rf_power.csv) compress about 3 dB earlier: 0.95 dB at -15 dBm at tt (P1dB near -15 dBm),
1.60 dB at -15 dBm at ss_cold (near -17 dBm); design notes M3 record two attempts at the model's
clipping. Model offset 3 sigma 2.88 mV over 1,000 draws, LO leakage -76.1 dBm worst of 30 draws
(doc/results/model_mismatch.csv).

**Headroom split at 1.08 V, -40 C** (ss_cold; mix extracted, headroom bench schematic): load drop
0.409 V; IF-node swing 0.169 V peak (0.237 V with two tones), of which the LO fundamental 0.097 V a
side; IF trough 0.502 V; TAIL 0.356 V on and 0.205 V at the crossing; switch V_DS at the trough
0.146 V, V_DS - V_ov 0.037 V; M_GM's V_dsat 0.151 V, margin 0.054 V; follower sink margin 0.162 V
(0.106 V with two tones).

**The drawn core** (`layout/bmx_core.tcl`, Magic, the kit's generators): 156.9 x 64.9 um,
**10177 um^2**; DRC clean in the kit's KLayout deck, LVS '10 devices and 8 ports match'.

![bmx_core layout](doc/bmx_core_layout.png)

**Planted faults** (each a patch that signoff applies to a copy; same run):
- `tests/faults/load_length_slip.patch` (circuit, boumix): the loads 38.4 um long, not 3.84 um, in the
  schematic and the layout script; caught by cg_typical, -34.79 dB at tt.
- `tests/faults/coupling_cap_slip.patch` (circuit, boumix, moves the model): the followers' C_AC
  entered 6.4 x 6.4 um, not 64 x 64 um; the model's a_out factor falls and with it cg_model_db, to
  -2.78 dB at ff_hot (10.10 dB without the slip, so 12.9 dB lower) and 1.93 dB at best (the faulted
  copy's model bench logs print each factor); caught by cg_model at all five corners.
- `tests/faults/core_drain_via_slip.patch` (layout, bmx_core): one switch's drain strap without its
  via; caught by LVS ('sg13_lv_nmos: 15 in the layout, 3 in the schematic ...').

Long sweeps (`make sweeps`, 4 min at JOBS=8 on the same sources, every point ok; CSVs in doc/results/,
each naming its run): gain at tt 11.54 / 11.98 / 12.13 dB at -6 / 0 / +6 dBm of LO; gain at tt
12.90 / 11.98 / 7.99 dB at 10 / 100 / 300 MHz IF; IIP3 at tt -2.47 / -2.03 / -2.90 dBm at -6 / 0 / +6
dBm of LO. Plots: doc/gain_vs_rf.png, doc/corners.png, doc/sweep_*.png (in the datasheet).

Tests: `make test`, 123 passed (the measurement code and the model). What is open stands in
`signoff/pending`, each with its reason and best figure; design failures met are in
`doc/design-notes.md`, the design review's findings in `doc/review.md`, the second review's cases in
`doc/design_review.rst`. The specification asks for no logic: there is no logic bench or flow.

## Tools the project needs

- `signoff`, the project's tested sign-off (installed on the machine; `signoff help`). Only a last
  line **SIGNOFF PASS** is signed off. While rows stand in `signoff/pending` a run ends SIGNOFF OPEN
  at best, which CI accepts and which is not a sign-off.
- xschem, ngspice 45, Magic and the IHP SG13G2 kit under `$PDK_ROOT`; KLayout's Python module
  (`$PYTHON_EXE`, for EXTBlock over the rppd and the layout picture); Python 3 with numpy, scipy,
  pytest (`.ci/run` installs them by pip, and make, patch, coreutils by apt when missing); matplotlib
  for the plots (`make sweeps`, `make plots`; CI draws none).

## Use

Set-up on a fresh machine, two commands:

    make mix     # the whole mixer at typical (netlists and draws the core first): gain, power, IF tones
    make test    # the tests (the README's test command): python3 -m pytest -q tests

`make netlist` netlists the xschem leaves into `build/xschem/`; `make layout` draws the core into
`build/layout/bmx_core.gds`, adds EXTBlock over its rppd and writes the extraction that the benches
simulate, `build/layout/bmx_core.ext.spice` (all generated, not committed).
`signoff sim signoff/boumix.toml BENCH --corner tt` runs one bench (mix, headroom, iip3, nf, lo_only,
model, or the block checks lobuf_check, bias_sf_check) at one corner while designing; `make model` runs
the model bench at tt, `make core` the drawn core's own bench (`signoff/bmx_core.toml`).
`JOBS=8 make sweeps` runs the long sweeps and the model's sweeps into doc/results/ and draws their plots
(4 min on 8 cores); `make plots RUN="..."` and `make datasheet RUN="..."` draw doc/gain_vs_rf.png and
doc/corners.png and write doc/datasheet.md from a CI run's build folder. `bash .ci/run` is the CI:
netlist, layout, tests, then `signoff run` on each configuration in `signoff/` and the schematic side of
the table above, side by side, failing on SIGNOFF FAIL or ERROR or a missing table entry.

## Layout of the repository

- `xschem/` leaf schematics; `netlist/` the levels above; `layout/` the core's Magic script, the
  EXTBlock step, the extraction for simulation and the picture's generator; `benches/` system benches,
  `benches/blocks/` block checks, `benches/sweeps/` the sweeps' benches; `model/mixer.py` the model,
  `model/bench.py` its bench, `model/measure.py` measurement code (FFT gain, IIP3, the NF sum),
  `model/post.py` and `model/sweep_post.py` the benches' figures; `tests/` pytest, `tests/cases/`
  inputs the project writes, `tests/faults/` planted faults; `signoff/` configurations, the locked
  limits' copies, the pending list; `doc/` datasheet (and its generator and template), design notes,
  review table, plots and their generators, `doc/results/` the sweeps' CSVs and generators,
  `doc/tables.py`.
