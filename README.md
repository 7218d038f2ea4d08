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

From the CI run of 2026-12-25 (`bash .ci/run` on a clean clone of commit 904e570's sources, empty
HOME, 8 cores: 706 s, exit 0). Two configurations:
- `signoff run signoff/bmx_core.toml`: **SIGNOFF PASS** (the drawn core: DRC, LVS, extraction, row
  core_cg, the layout fault).
- `signoff run signoff/boumix.toml`: **SIGNOFF OPEN**, not signed off: 11 of 15 rows met; open are
  model_agreement (no model yet) and three project rows missed at 1.08 V (below). The core bmx_core
  is simulated **extracted** (Magic, capacitance only); bmx_bias, bmx_lobuf and bmx_sf are xschem
  schematics. The headroom and nf benches keep the core's **schematic** (they probe device-internal
  figures, which the extraction renumbers). No figure here comes from a model: the model is not built.

Corners: tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 105 C), ff_cold (1.32 V, -40 C),
ff_hot (1.32 V, 105 C), slow ones with rppd and MIM at wcs, fast at bcs; the gain, IIP3, noise and
headroom rows also at 1.08 and 1.32 V at every corner. 'Schematic core' is the same CI's
`signoff sim signoff/boumix.toml mix iip3 lo_only --schematic` (not a sign-off), tabled by
`doc/tables.py`.

| row | limit | tt (1.2 V) | worst, extracted core (where) | worst, schematic core (where) | status |
|---|---|---|---|---|---|
| cg_typical | >= 10 dB | 11.86 dB extracted | - | 11.79 dB | met |
| cg_corners | >= 8 dB | 11.86 dB | 9.20 dB (ff_hot, 1.08 V) | 9.15 dB (ff_hot, 1.08 V) | met |
| iip3 | >= -10 dBm | -4.92 / -0.58 dBm at 1.08 / 1.32 V, extracted | -7.06 dBm (ff_hot, 1.08 V) | -7.38 dBm (ff_hot, 1.08 V) | met |
| nf_ssb (estimate) | <= 14 dB | 8.71 / 8.59 dB at 1.08 / 1.32 V | - | 9.64 dB (ff_hot, 1.08 V), nf bench | met |
| lo_leakage, worst of 30 seeds | <= -55 dBm | -72.18 dBm extracted (seed 3) | - | -72.37 dBm (seed 3) | met |
| if_offset, 3 sigma of 30 seeds | +-20 mV | -2.36 / +3.64 mV extracted | - | 4.20 mV | met |
| power, 1.2 V 27 C | <= 11 mW | 9.60 mW extracted | - | 9.61 mW | met |
| model_agreement | +-1 dB | - | - | - | pending: no model yet |
| p1db_stretch (stretch) | >= -18 dBm | - | - | - | not measured: no model yet |
| nf_stretch (stretch, estimate) | <= 11 dB | 8.71 dB (1.08 V) | - | 9.64 dB (ff_hot, 1.08 V) | met, gates nothing |
| project: headroom_gm, M_GM V_DS - V_dsat at the crossing | >= 0.05 V | 0.075 V (1.08 V) | - | 0.054 V (ss_cold, 1.08 V), headroom bench | met |
| project: headroom_switch, switch V_DS - V_ov at the IF trough | >= 0.05 V | 0.017 V (1.08 V) | - | -0.042 V (ss_hot, 1.08 V), headroom bench | pending after three attempts |
| project: headroom_sink, follower sink V_DS - V_dsat | >= 0.05 V | 0.225 V (1.08 V) | 0.164 V (ss_cold, 1.08 V) | 0.158 V (ss_cold, 1.08 V) | met |
| project: headroom_sink_two_tone | >= 0.05 V | 0.178 V (1.08 V) | 0.109 V (ss_cold, 1.08 V) | 0.101 V (ss_cold, 1.08 V) | met |
| project: offset_settled, drift over the window, every seed | +-0.5 mV | - | -0.050 mV (seed 3) | -0.071 mV (seed 23) | met |
| project: cg_design_target | >= 9.5 dB | 11.43 dB (1.08 V) | - | 9.15 dB (ff_hot, 1.08 V), headroom bench | pending after three attempts |
| project: iip3_design_target | >= -6 dBm | -4.92 dBm (1.08 V) | -7.06 dBm (ff_hot, 1.08 V) | -7.38 dBm (ff_hot, 1.08 V) | pending after three attempts |
| bmx_core: core_cg, gain at the core's IF nodes | >= 8 dB | 12.93 dB extracted (1.08 V) | 10.86 dB (ff_hot, 1.08 V) | 10.82 dB (ff_hot, 1.08 V) | met |

IIP3 and noise are judged on the whole mixer at every corner and supply end; the iip3 row's figures
named 'extracted' come from the boumix run (iip3 simulates the extracted core), the noise figure from
the nf bench on the core's schematic (signoff/pending, nf-extracted, says why).

Conversion gain at every corner and supply end, and what the extraction costs (extracted minus
schematic core, same CI run, mix bench):

| corner, supply | schematic core (dB) | extracted core (dB) | extraction's cost (dB) |
|---|---|---|---|
| tt 1.2 V | 11.79 | 11.86 | +0.07 |
| tt 1.08 V | 11.43 | 11.49 | +0.05 |
| tt 1.32 V | 12.10 | 12.18 | +0.08 |
| ss_cold 1.08 V | 13.08 | 13.12 | +0.04 |
| ss_cold 1.32 V | 13.71 | 13.77 | +0.06 |
| ss_hot 1.08 V | 10.10 | 10.04 | -0.06 |
| ss_hot 1.32 V | 10.86 | 10.87 | +0.00 |
| ff_cold 1.08 V | 12.31 | 12.44 | +0.13 |
| ff_cold 1.32 V | 13.04 | 13.19 | +0.15 |
| ff_hot 1.08 V | 9.15 | 9.20 | +0.05 |
| ff_hot 1.32 V | 10.01 | 10.10 | +0.09 |

The extraction moves the gain by -0.06 to +0.15 dB, mostly up. The 430 fF of wiring can only lower
it; the extracted netlist gives each finger as a device of its own, which the kit's model treats
otherwise than one device of many fingers. Not examined further; well inside the 0.5 dB that the
architecture allows the extraction.

**Headroom split at 1.08 V, -40 C (ss_cold)**, same CI run; load drop, IF node and follower from mix
(extracted core), M_GM and switch margins from the headroom bench (core's schematic):
load drop 0.41 V (IF node's mean 0.67 V); IF-node swing 0.17 V peak, of which the LO fundamental is
0.097 V a side; IF trough 0.50 V; TAIL 0.354 V in the on-state and 0.205 V at the LO crossing; the
switch's V_DS - V_ov at the trough 0.037 V; M_GM's V_dsat 0.151 V and V_DS - V_dsat 0.054 V; the
follower sink's V_DS - V_dsat 0.164 V (one tone) and 0.109 V (two tones). The switch's margin is the
one short of 0.05 V at 1.08 V (-0.042 V at ss_hot, the least): `signoff/pending` and
`doc/design-notes.md` items 18 and 22 record the three attempts.

**The drawn core** (`layout/bmx_core.tcl`, Magic, from the kit's generators): 156.9 x 64.9 um,
**10177 um^2** (bmx_core.area_um2 in the same CI run); DRC 0 errors in the kit's KLayout deck, LVS
'10 devices and 8 ports match', 429.7 fF of wiring extracted. The picture is KLayout's render of the
built GDS (`make layout-png`, generator `layout/render.py`):

![bmx_core layout](doc/bmx_core_layout.png)

**Planted faults** (each a patch that signoff applies to a copy; same CI run):
- `tests/faults/load_length_slip.patch` (boumix): the load resistors entered 0.384 um long instead of
  3.84 um, in the schematic and in the layout script alike; caught by row cg_typical, -34.47 dB at tt.
- `tests/faults/core_drain_via_slip.patch` (bmx_core): one switch's drain strap drawn without its via;
  caught by LVS ('sg13_lv_nmos: 15 in the layout, 3 in the schematic ... 22 nets in the layout, 10 in
  the schematic').

Tests: `make test`, 67 passed. What is open stands in `signoff/pending`, each with its reason; design
failures met are in `doc/design-notes.md`, the design review's findings in `doc/review.md`, the
second review's cases in `doc/design_review.rst`.

## Tools the project needs

- `signoff`, the project's tested sign-off (installed on the machine; `signoff help`). Only a last
  line **SIGNOFF PASS** is signed off. While rows stand in `signoff/pending` a run ends SIGNOFF OPEN
  at best, which CI accepts and which is not a sign-off.
- xschem, ngspice 45, Magic and the IHP SG13G2 kit under `$PDK_ROOT`; KLayout's Python module
  (`$PYTHON_EXE`, for EXTBlock over the rppd and the layout picture); Python 3 with numpy, scipy,
  pytest (`.ci/run` installs them by pip, and make, patch, coreutils by apt when missing).

## Use

Set-up on a fresh machine, two commands:

    make mix     # the whole mixer at typical (netlists and draws the core first): gain, power, IF tones
    make test    # the tests (the README's test command): python3 -m pytest -q tests

`make netlist` netlists the xschem leaves into `build/xschem/`; `make layout` draws the core into
`build/layout/bmx_core.gds` and adds EXTBlock over its rppd (both generated, not committed).
`signoff sim signoff/boumix.toml BENCH --corner tt` runs one bench (mix, headroom, iip3, nf, lo_only,
or the block checks lobuf_check, bias_sf_check) at one corner while designing; `make core` runs the
drawn core's own bench (`signoff/bmx_core.toml`). `bash .ci/run` is the CI: netlist, layout, tests,
then `signoff run` on each configuration in `signoff/`, failing on SIGNOFF FAIL or ERROR, then the
schematic side of the table above.

## Layout of the repository

- `xschem/` leaf schematics; `netlist/` the levels above; `layout/` the core's Magic script, the
  EXTBlock step and the picture's generator; `benches/` system benches and `benches/blocks/` block
  checks; `model/measure.py` measurement code (FFT gain, IIP3, the NF sum), `model/post.py` the
  benches' figures; `tests/` pytest, `tests/cases/` inputs the project writes, `tests/faults/` planted
  faults; `signoff/` configurations, the locked limits' copies, the pending list; `doc/` design notes,
  review table, pictures, `doc/tables.py`.
