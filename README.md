# BOUMIX

BOUMIX is the 1 GHz receive downconversion mixer of an industrial wireless sensor-hub chip. It is a
single-balanced active mixer on IHP SG13G2 `sg13_lv` MOS at 1.2 V (1.08 to 1.32 V, -40 to 105 C). RF at
1 GHz from a 50 ohm source and a differential 900 MHz LO (0 dBm a side into 50 ohm) give a 100 MHz IF, which
is buffered into 2 kohm differential with 0.3 pF a side. The IP is seven leaf blocks drawn as xschem
schematics with hand-written SPICE above them, four drawn blocks (one short Magic script each), plain ngspice
benches, and measurement code and a behavioural model in Python. It is signed off by `signoff`.

Every DC level of the core is set by a replica of the device it protects, so that the load drop gets the
headroom that 1.08 V leaves. The IF followers are AC-coupled, so the core's IF common mode need not sit above
a follower's V_GS and its sink. The switch gates are AC-coupled from the LO buffer and biased at V_GB, the
V_GS of a switch copy at the switch's crossing current density stacked on a level that tracks M_GM's V_dsat. A
PMOS bleeder carries 0.37 of M_GM's current into TAIL past the switches and loads, so the loads drop less at
the same gain. Its reference is a copy of M_GM, so the share holds over the corners and under mismatch. Every
bias mirrors the reference current that the system supplies on IREF. The one loop is the switch replica in
bmx_lobuf, closed through V_GB by M_RC and the mirror M_P1/M_P2. It has a zero-current state, which it leaves
only by leakage (slowly on slow, cold silicon), and row startup shows the mixer reaching its gain after a
supply ramp at every corner. There is no feedback amplifier.

## Block diagram

```
 VDD ──┬──────────── bmx_load: R_L (rppd) and C_F (cap_cmim) per side to VDD ─────────┐
       │                    IFP_C                       IFN_C                         │
       │                      └── bmx_sw: M_SWP, M_SWN ───┘          IFP_C ─ bmx_sf ─ IFP
 LOP,LON ─ bmx_lobuf ─ C_LO ─┬─ LOGP, LOGN                           IFN_C ─ bmx_sf ─ IFN
 (50 ohm to VSS, 4 pF      R_GB from V_GB (switch replica)  TAIL     (C_AC, R_AC to VSFB,
  to the pair's gates)                                    │            isolated p-well, sink on VBN)
 RF ─ C_C ─┬─ G ──────────────────────────── bmx_gm: M_GM (common source)   bmx_bleed: M_BL, VDD → TAIL
 (50 ohm)  R_B (rppd) ─ VBG ─ bmx_bias ─ IREF (100 uA from the bench); VBN, VSFB, VBP (a copy of M_GM on VBG)
```

| block | schematic | layout (Magic) | ports |
|---|---|---|---|
| transconductor | `xschem/bmx_gm.sch` | in `layout/bmx_core.tcl` | RF G TAIL VBG VSS |
| switching pair | `xschem/bmx_sw.sch` | in `layout/bmx_core.tcl` | OUTP OUTN LOGP LOGN TAIL VSS |
| loads | `xschem/bmx_load.sch` | in `layout/bmx_core.tcl` | VDD OUTP OUTN |
| bleeder into TAIL | `xschem/bmx_bleed.sch` | in `layout/bmx_core.tcl` | VDD VBP TAIL |
| core (the four above), drawn | `netlist/bmx_core.spice` | `layout/bmx_core.tcl` | VDD VSS RF VBG VBP LOGP LOGN IFP_C IFN_C |
| LO buffer and switch replica, drawn | `xschem/bmx_lobuf.sch` | `layout/bmx_lobuf.tcl` | LOP LON LOGP LOGN VBN VDD VSS |
| bias, drawn | `xschem/bmx_bias.sch` | `layout/bmx_bias.tcl` | IREF VBN VBG VSFB VBP VDD VSS |
| IF source follower, drawn (one layout for both sides) | `xschem/bmx_sf.sch` | `layout/bmx_sf.tcl` | IN OUT VSFB VBN VDD VSS |
| whole mixer | `netlist/bmx_top.spice` | not drawn (estimated loads on the wires between the blocks) | VDD VSS IREF RF LOP LON IFP IFN |

## Results

The figures below come from one CI run: `bash .ci/run` on a clean clone of commit 1937438 on 2026-12-25, with
an empty HOME on 8 cores, which took 761 s and exited 0. `signoff run signoff/boumix.toml` ended **SIGNOFF PASS**
with every row met. The drawn core's own configuration ended SIGNOFF PASS, and those of the LO buffer, the
followers and the bias ended SIGNOFF OPEN, because signoff refuses their isolated p-wells in LVS (see below).
The before column is the CI run of commit 00e5b78, the design before the repairs of DR-29 to DR-32, which had
no startup row.
Every figure is the worst over the points that the row runs, at the place given.

Sources: **extracted** is the whole mixer on transistors with all four leaves drawn and extracted from their
layouts, with estimated loads on the wires between them. **schematic** is the same benches with every leaf's
schematic (CI's side run). **model** is `model/mixer.py` on parameters simulated at the corner. The noise
figure is an estimate from .noise and the noise-folding sum wherever it appears.

| row | limit | before | now | where (now) | source |
|---|---|---|---|---|---|
| cg_typical | >= 10 dB | 12.58 dB | 12.84 dB | tt | extracted |
| cg_corners | >= 8 dB | 10.27 dB | 10.34 dB | ff_hot, 1.08 V | extracted |
| iip3 | >= -10 dBm | -4.94 dBm | -4.92 dBm | ff_cold, 1.08 V | extracted |
| nf_ssb (estimate) | <= 14 dB | 9.25 dB | 9.15 dB | ff_hot, 1.08 V | extracted |
| lo_leakage | <= -55 dBm | -69.46 dBm | -70.13 dBm | tt, worst of 30 seeds | extracted |
| if_offset, 3 sigma of 30 seeds | -20 to 20 mV | -3.75 mV | -3.29 mV | tt | extracted |
| startup (gain after a supply ramp from 0 V) | >= 8 dB | - | 10.91 dB | ff_hot | extracted |
| power | <= 11 mW | 9.61 mW | 9.71 mW | tt | extracted |
| model_agreement | -1 to 1 dB | -0.32 dB | -0.09 dB | ff_cold | model |
| p1db_stretch (stretch) | >= -18 dBm | -14.34 dBm | -15.82 dBm | ss_cold | model |
| nf_stretch (stretch, estimate) | <= 11 dB | 9.25 dB | 9.15 dB | ff_hot, 1.08 V | extracted |
| model_agreement_supply | -1 to 1 dB | -0.32 dB | -0.09 dB | ff_cold, 1.32 V | model |
| p1db_agreement | -1 to 1 dB | 2.39 dB, missed | 0.78 dB | ss_hot | model against extracted |
| cg_model | >= 8 dB | 10.58 dB | 10.88 dB | ff_hot | model |
| headroom_gm | >= 0.05 V | 0.072 V | 0.075 V | ss_hot, 1.08 V | extracted |
| headroom_gm_mismatch | >= 0.05 V | 0.062 V | 0.066 V | ss_hot, 1.08 V, seed 5 | extracted |
| headroom_switch | >= 0.05 V | 0.106 V | 0.120 V | ss_hot, 1.08 V | extracted |
| headroom_switch_mismatch | >= 0.05 V | 0.056 V | 0.094 V | ss_hot, 1.08 V, seed 4 | extracted |
| replica_share | >= 0.2 | 0.312 | 0.312 | ff_cold, 1.32 V | extracted |
| replica_share_mismatch | >= 0.2 | 0.291 | 0.291 | ss_cold, 1.32 V, seed 7 | extracted |
| headroom_sink | >= 0.05 V | 0.172 V | 0.160 V | ss_cold, 1.08 V | extracted |
| headroom_sink_two_tone | >= 0.05 V | 0.111 V | 0.095 V | ss_cold, 1.08 V | extracted |
| offset_settled | -0.5 to 0.5 mV | 0.007 mV | -0.007 mV | tt, seed 4 | extracted |
| cg_design_target | >= 9.5 dB | 10.08 dB | 10.37 dB | ff_hot, 1.08 V | the core's schematic |
| iip3_design_target | >= -6 dBm | -4.94 dBm | -4.92 dBm | ff_cold, 1.08 V | extracted |
| cg_tt_target | >= 12.5 dB | 12.58 dB | 12.84 dB | tt | extracted |
| power_target | <= 10 mW | 9.61 mW | 9.71 mW | tt | extracted |
| core_cg (bmx_core) | >= 8 dB | 12.09 dB | 12.14 dB | ff_hot, 1.08 V | extracted core |
| lobuf_gm_headroom (bmx_lobuf) | >= 0.05 V | 0.094 V | 0.099 V | ss_hot, 1.08 V | extracted buffer |
| sf_h_ac (bmx_sf) | >= -0.6 dB | -0.418 dB | -0.413 dB | ff_hot, 1.08 V | extracted followers |
| bias_current (bmx_bias) | <= 0.25 mA | 0.219 mA | 0.224 mA | ff_hot, 1.32 V | extracted bias |

The first eleven rows are the specification's and are locked. The others are the project's own budgets from the
architecture and the design reviews. The headroom rows with seeds now also run at ff_hot, 1.08 V, where the
switch's margin is 0.168 V at the worst seed (seed 4) and M_GM's 0.074 V (seed 5).

The repairs of this design and what they show, from the same CI run unless another run is named:

| item | before | now | run |
|---|---|---|---|
| sigma(I_D) over 8 seeds at ff_hot, 1.08 V | 0.117 mA (3.6 %) | 0.054 mA (1.7 %) | `signoff sim ... headroom --corner ff_hot --at vdd=1.08 --samples 8` on commit 008b434; the CI run |
| sigma of the switches' current, same seeds | 0.093 mA | 0.036 mA | as above |
| switch's margin, worst seed at the worst crossing | 3.2 mV (ff_wcs_hot_108, seed 8) | 59.0 mV (ff_wcs_hot_108, seed 4) | `make crossings` on commit d885b91, all four leaves extracted |
| M_GM's margin, worst seed at the crossings | 71 mV (ff_wcs_hot_108, seed 3) | 62.3 mV (ss_bcs_cold_108, seed 5) | as above (before: the ff_wcs_hot_108 run alone) |
| TAIL to IFP_C / IFN_C in the core's extraction | 83.1 / 83.2 fF | 17.5 / 18.0 fF | `make layout` |
| iip3 at ff_cold, 1.08 V, extracted against schematic | -4.94 against -3.97 dBm | -4.92 against -4.65 dBm | the CI run and its schematic side |
| the LO at a switch gate, a side, over corners and supply ends | 0.181 to 0.232 V | 0.180 to 0.229 V | lobuf_block on the extracted buffer (before: commit 008b434; now: the CI run) |
| crossing share (both switches above 10 %) | 0.063 to 0.126 | 0.063 to 0.126 | as above |
| LO input match, abs(S11) at 900 MHz, over the corners | 0.24 to 0.30 | 0.03 to 0.05 | lobuf_block's decks rerun with V/I at LOP measured, on commits 008b434 and c153c10 |
| the LO buffer's area | 40,339 um2 | 22,771 um2 | layout/render.py |

The model's P1dB against the transistors', model less transistors in dB, at each corner's own supply: tt -0.10,
ss_cold +0.12, ss_hot +0.78, ff_cold -0.28 and ff_hot -0.03 (the model bench of the CI run, which sweeps mix's
circuit from -30 to -5 dBm). The model now reads the RF current's ripple on the IF nodes (design notes M8).

The schematic mixer has less switch margin than the extracted one, 0.076 V against 0.094 V at the same worst seed
(ss_hot, 1.08 V, seed 4). Over the seeds the margin follows the switches' current, which the bias's mirror and
the bleeder's reference set, and the extraction adds about 18 mV both there and at the nominal point. Every
headroom row is met at every crossing and seed (`make crossings` on commit d885b91: 120 runs, all ok). The
datasheet, `doc/datasheet.md`, gives every row at every corner with the crossings beside it, and
`doc/design-notes.md` gives each design failure met on the way with its cause and fix.

### What stays open

`signoff/pending` holds four items, each with its reason:

| key | what is open |
|---|---|
| bmx_lobuf:lvs, bmx_sf:lvs, bmx_bias:lvs | signoff takes the kit's KLayout deck for the isolated p-wells and then refuses the schematic's isolbox as neither a subcircuit nor a device of the kit ('tool:'). The project's extraction matches every device by nets, W and L, and signoff's netgen comparison of it with the schematic prints 'Circuits match uniquely'. |
| lu-wide-metal-script | the specification's own script for LU.b and the wide-line spacing is not built, because signoff's DRC runs the kit's deck, which holds exactly these rules, on every drawn block. |

## Tools the project needs

- `signoff`, the project's tested sign-off, installed on the machine (`signoff help`). Only a last line
  **SIGNOFF PASS** is signed off. While rows stand in `signoff/pending` a run ends SIGNOFF OPEN at best,
  which CI accepts and which is not a sign-off.
- xschem, ngspice 45, Magic and the IHP SG13G2 kit under `$PDK_ROOT`, and KLayout's Python module
  (`$PYTHON_EXE`) for EXTBlock over the rppd and the layout pictures.
- Python 3 with numpy, scipy, pytest and matplotlib in a venv under `build/venv`. `make venv` makes it, and
  nothing is installed into the system Python.
- make, patch and coreutils, which `.ci/run` installs by apt when they are missing.

## Use

On a fresh machine we set up the venv, run the main job and the tests:

    make venv    # numpy, scipy, pytest and matplotlib under build/venv
    make mix     # the whole mixer at typical: gain, power and the IF spectrum's main tones
    make test    # the tests (the README's test command): build/venv/bin/python -m pytest -q tests

`make netlist` netlists the leaves into `build/xschem/`. `make layout` draws the four blocks into
`build/layout/CELL.gds`, adds EXTBlock over their rppd, writes the extractions that the benches simulate
(`build/layout/CELL.ext.spice`) and prints the core's TAIL-to-IF wiring capacitance. None of these files is
committed. `make layout-png` draws the layout pictures into `doc/`.

While designing we run one bench at one corner, with `export PATH=$PWD/build/venv/bin:$PATH` so that the
benches' post scripts find their packages, for example `signoff sim signoff/boumix.toml mix --corner tt`.
The drawn blocks' own benches run the same way from their configurations (`signoff/bmx_core.toml core`,
`signoff/bmx_lobuf.toml lobuf_block`, `signoff/bmx_sf.toml sf_block`, `signoff/bmx_bias.toml bias_block`).
`make model` runs the model bench at tt.

Three longer jobs stay outside CI and record their results in `doc/results/`. `JOBS=7 make crossings` runs
the whole mixer's benches (headroom also with 8 mismatch seeds), the drawn core's and LO buffer's benches and
the block checks at the eight corner crossings (2.5 min). `JOBS=8 make sweeps` runs the long sweeps and the
model's sweeps and draws their plots. `make datasheet RUN="..."` writes `doc/datasheet.md` from a CI run's
build folder.

`bash .ci/run` is the CI. It installs what it needs, netlists and draws the blocks, runs the tests, then
`signoff run` on each configuration in `signoff/` and the schematic side of the results table, side by side.
It fails on SIGNOFF FAIL or ERROR or on a row missing from either side.

## Benches

The benches are plain ngspice decks in `benches/`, and `measure/post.py BENCH` reads what a deck writes. The
system benches share `benches/fixture.inc`: the corner's supply, 100 uA into IREF, the LO as a differential
900 MHz sine of 0 dBm a side behind 50 ohm, RF behind 50 ohm, and the IF load. Every transient starts from the
operating point.

| bench | what it runs | what it prints |
|---|---|---|
| `mix` | the whole mixer, RF -30 dBm at 1 GHz, FFT over two 10 ns IF periods after 60 ns | cg_db (differential IF over v(G)), cg_ifc_db (at the core's IF nodes), power_mw, TAIL's least and most, the follower sinks' margin, the IF node's swing and trough, the IF spectrum's main tones |
| `mix_sch` | mix with the core's schematic | as mix |
| `headroom` | mix's conditions, read inside the core and the LO buffer by device name | id_ma, i_sw_ma (the switches' current), gm_vds_margin (M_GM's V_DS - V_dsat at the LO crossing), sw_vds_ov (the conducting switch's V_DS - V_ov at the IF trough), replica_share, vrt |
| `iip3` | two -30 dBm tones at 1000 and 1010 MHz, FFT over 100 ns after 60 ns | iip3_dbm, the worse of the two sides, and both sides |
| `nf` | .noise by device at the balanced operating point, and a short transient for CG and the switches' overlap | nf_ssb_db, an estimate, with its terms and the IF pole |
| `lo_only` | the LO alone with the RF source at 0 V, 30 mismatch seeds | leak_dbm (the LO at the RF port), offset_mv, offset_drift_mv |
| `model` (`model/bench.py`) | the block runs that feed the model at the corner, and the whole mixer over RF power where p1db_sweep = 1 | the model's gain and its factors, cg_error_db, IIP3, NF, offset, leakage, P1dB, the transistors' P1dB and p1db_error_db, each parameter with its run |
| `core`, `lobuf_block`, `sf_block`, `bias_block` | each drawn block extracted among the other blocks' schematics | the block's own row (core_cg, lobuf_gm_headroom, sf_h_ac, bias_current) and its levels |
| `lobuf_check`, `bias_sf_check` (`benches/blocks/`) | design checks of the LO buffer on the switch pair, and of the bias with the followers | no row reads them |
| `sw_mix`, `sw_iip3`, `sw_tones` (`benches/sweeps/`) | mix and iip3 with the swept quantity as a deck parameter | read by `make sweeps` |

## Repository layout

| folder | contents |
|---|---|
| `xschem/` | the leaf schematics |
| `netlist/` | the hand-written levels above them |
| `layout/` | the four blocks' Magic scripts and the procedures they share, the EXTBlock step, the extraction for simulation (`extract.tcl`, `fingers.py`), the coupling print and the pictures' generator |
| `benches/` | system benches, `blocks/` the block benches and checks, `sweeps/` the sweeps' benches |
| `model/`, `measure/` | the model and its bench, the measurement code and the benches' post scripts |
| `tests/` | pytest, `cases/` the inputs the project writes, `faults/` the planted faults |
| `signoff/` | the configurations (the mixer and one per drawn block), the locked limits' copies, the pending list |
| `doc/` | the datasheet with its template and generator, design notes, review table, plots, and `results/` with the crossings' and sweeps' CSVs, their generators and the crossings' configurations (outside `signoff/`, so CI does not run them) |
