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
| core (gm, switches, loads) | `netlist/bmx_core.spice` | VDD VSS RF VBG LOGP LOGN IFP_C IFN_C |
| whole mixer | `netlist/bmx_top.spice` | VDD VSS IREF RF LOP LON IFP IFN |

## Results

From `signoff run signoff/boumix.toml` in `.ci/run` (first-cut run, 2026-12-24). Source of every
figure: **schematic** (the six leaves with estimated wire loads; no block is drawn yet, no model yet).
Worst corner in brackets; corners: tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 105 C),
ff_cold (1.32 V, -40 C), ff_hot (1.32 V, 105 C), slow ones with rppd and MIM at wcs, fast at bcs.

| row | limit | tt | worst (corner) | source | status |
|---|---|---|---|---|---|
| conversion gain, typical (cg_typical) | >= 10 dB | 11.84 dB | - | schematic | met on the schematic; the row names the extracted core, not drawn yet |
| conversion gain, every corner (cg_corners) | >= 8 dB | 11.84 dB | 9.85 dB (ss_hot) | schematic | met on the schematic |
| IIP3 | >= -10 dBm | -2.58 dBm | -5.05 dBm (ss_hot) | schematic | met |
| SSB noise figure (estimate) | <= 14 dB | 8.67 dB | 9.82 dB (ss_hot) | schematic, estimate | met |
| LO leakage, worst of 30 mismatch seeds | <= -55 dBm | -69.9 dBm | - | schematic | met on the schematic; the row names the extracted core |
| IF DC offset, 3 sigma of 30 seeds | +-20 mV | -14.5 / +14.1 mV | - | schematic | met |
| power at 1.2 V, 27 C | <= 11 mW | 9.19 mW | - | schematic | met |
| model agreement | <= 1 dB | - | - | - | pending: no model yet |
| stretch: P1dB from the model | >= -18 dBm | - | - | - | not built (model) |
| stretch: NF estimate | <= 11 dB | 8.67 dB | 9.82 dB (ss_hot) | schematic, estimate | met (stretch, gates nothing) |
| project: switch V_DS - V_ov at the IF trough | >= 0.05 V | 0.057 V | 0.012 V (ss_hot) | schematic | pending |
| project: M_GM V_DS - V_dsat at the crossing | >= 0.05 V | 0.052 V | -0.035 V (ss_hot) | schematic | pending |

Other figures at tt from the same run (mix, nf): I_D 2.98 mA (2.68 at ss_cold to 3.31 at ff_hot),
gain at the core's IF nodes 13.24 dB, TAIL 0.230 V at the crossing and 0.357 V on, IFP_C swing
0.20 V peak, F_rf 2.40 dB, s_x 0.111, LO chain 30 % of the noise factor, IF node's single-pole
equivalent 251 MHz (H_IF -0.64 dB; 220 MHz and -0.82 dB at ss_cold). What is open stands in
`signoff/pending`, each with its reason; design failures met are in `doc/design-notes.md`, the
design review's findings in `doc/review.md`, the second review's cases in `doc/design_review.rst`.

Planted fault (`[[fault]]` in `signoff/boumix.toml`): `tests/faults/load_length_slip.patch`, the load
resistors entered 0.384 um long instead of 3.84 um; in the same run the copy's mix bench gives
cg_db = -2.9 dB at tt and row cg_typical fails, so the fault is caught. The whole CI (`bash .ci/run`,
clean clone, empty HOME, 8 cores) took 48 to 57 s in the four clean-clone runs of 2026-12-24 before this line was written.

## Tools the project needs

- `signoff`, the project's tested sign-off (installed on the machine; `signoff help`). Only a last
  line **SIGNOFF PASS** is signed off. While rows stand in `signoff/pending` a run ends SIGNOFF OPEN
  at best, which CI accepts and which is not a sign-off.
- xschem, ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`; Python 3 with numpy, scipy, pytest
  (`.ci/run` installs scipy and pytest by pip).

## Use

Set-up on a fresh machine, two commands:

    make mix     # the whole mixer at typical: gain, power and the IF spectrum's main tones
    make test    # the tests (the README's test command): python3 -m pytest -q tests

`make netlist` netlists the xschem leaves into `build/xschem/` (generated, not committed).
`signoff sim signoff/boumix.toml BENCH --corner tt` runs one bench (mix, iip3, nf, lo_only, or the
block checks lobuf_check, bias_sf_check) at one corner while designing; `bash .ci/run` is the CI:
netlist, tests, then `signoff run` on each configuration in `signoff/`, failing on SIGNOFF FAIL or ERROR.

## Layout of the repository

- `xschem/` leaf schematics; `netlist/` the levels above; `benches/` system benches and
  `benches/blocks/` block checks; `model/measure.py` measurement code (FFT gain, IIP3, the NF sum),
  `model/post.py` the benches' figures; `tests/` pytest, `tests/cases/` inputs the project writes,
  `tests/faults/` planted faults; `signoff/` configuration, the locked limits' copy, pending list.
