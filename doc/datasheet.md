# BOUMIX datasheet

<!-- doc/datasheet.md is generated: python3 doc/datasheet.py LABEL from doc/datasheet.in.md and one CI run.
     Edit the template, not the output. -->

**BOUMIX**: a 1 GHz single-balanced active downconversion mixer (RF 1 GHz, LO 900 MHz, IF 100 MHz) for
an industrial wireless sensor hub, on IHP SG13G2 `sg13_lv` MOS at 1.2 V. An LO-switched
current-commutating pair above a common-source transconductor; every DC level of the core is set by a
replica of the device it protects (the switch gate bias from a switch copy fed in proportion to I_D, the
follower supply from a follower-on-sink copy), so that the load drop gets the headroom that 1.08 V
leaves. A PMOS bleeder carries about a third of the transconductor's current into TAIL past the switches
and loads, so the loads drop less at the same gain. The IF is buffered by AC-coupled source followers.
There is no logic: the specification asks for none, and the IP has no logic bench or flow. There is no
feedback amplifier and no self-biased block (every bias mirrors the reference current that the system
supplies), so no stability or start-up row applies.

Run of every figure below, unless another is named: **CI run of 2026-12-25, bash .ci/run on a clean clone of commit 7b68c12, 758 s (all four leaves drawn and extracted)**. `signoff run signoff/boumix.toml`
ended **OPEN** (not signed off while rows stand in `signoff/pending`); the drawn blocks' own
configurations: bmx_core **PASS**, bmx_lobuf **OPEN**, bmx_sf **OPEN**,
bmx_bias **OPEN**. Source of each figure, as named beside it:
- **extracted**: the whole mixer on transistors with all four leaves drawn and extracted from their layouts by
  Magic (the core, the LO buffer, the followers, the bias; wiring capacitance; each MOS's fingers merged into one
  multi-finger device that keeps its schematic name, layout/extract.tcl and layout/fingers.py), with estimated
  wire loads on the top level's wires between them (no top layout is drawn);
- **schematic**: the same with every leaf's schematic (CI's side run, `--schematic`); the mix_sch bench of the
  design target has the core's schematic with the other leaves as signoff gives them (extracted);
- **model**: `model/mixer.py` on parameters simulated at the corner (`model/bench.py`).
The noise figure is an **estimate** wherever it appears (.noise at the IF with the square-wave
noise-folding sum; ngspice has no periodic noise analysis).

## Pins

| pin | function | DC level (tt, LO at rest; model bench's operating point, extracted) |
|---|---|---|
| VDD | supply, 1.08 to 1.32 V | 1.2 V |
| VSS | ground | 0 V |
| IREF | reference current in, 100 uA from the system into the bias diode | 0.469 V |
| RF | RF in, 1 GHz from 50 ohm, AC-coupled (C_C 4 pF) | DC-blocked by C_C |
| LOP, LON | LO in, differential 900 MHz, 0 dBm a side into the buffer's 50 ohm | AC-coupled inside (cap_cmim); 0.000 V from the bench's 50 ohm source |
| IFP, IFN | IF out, differential, into 2 kohm and 0.3 pF a side | 0.663 V |

Inner nets that benches probe and the layout labels: G, TAIL, IFP_C, IFN_C, LOGP, LOGN; bias nets
VBN 0.469 V, VBG 0.469 V, VSFB 1.048 V (tt, LO at rest).

## Operating conditions

| condition | range |
|---|---|
| supply | 1.08 to 1.32 V (1.2 V typical) |
| temperature | -40 to 105 C |
| process corners signed off | tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 105 C), ff_cold (1.32 V, -40 C), ff_hot (1.32 V, 105 C); slow corners with rppd and MIM at wcs, fast at bcs; gain, IIP3, noise and headroom also at 1.08 and 1.32 V at every corner |
| RF source | 50 ohm, 1 GHz, -30 dBm for the gain rows |
| LO | differential sinusoid, 900 MHz, 0 dBm a side into 50 ohm |
| IF load | 2 kohm differential, 0.3 pF a side |
| corner crossings, outside CI | slow MOS with bcs passives and fast MOS with wcs passives, each at -40 and 105 C and 1.08 and 1.32 V (`make crossings`): the 'worst at the crossings' column |
| mismatch | 30 fixed seeds at tt (offset, leakage); 8 at ss_cold and ss_hot (headroom, the replica's share) |

## Every row of the specification

'tt' is the typical corner at 1.2 V, or 1.08 / 1.32 V where the row runs at both supply ends.

| row | limit | tt | worst (where) | worst at the crossings (where) | source | status |
|---|---|---|---|---|---|---|
| conversion gain at typical (cg_typical) | >= 10 dB | 12.58 dB | - | - | extracted | met |
| conversion gain, every corner (cg_corners) | >= 8 dB | 12.31 / 12.80 dB | 10.27 dB (ff_hot, 1.08 V); all schematics 10.26 dB (ff_hot, 1.08 V) | 9.73 dB (ss, bcs, 105 C, 1.08 V) | extracted | met |
| the drawn core's own gain at IFP_C, IFN_C (bmx_core: core_cg) | >= 8 dB | 13.92 / 14.29 dB | 12.09 dB (ff_hot, 1.08 V) | 11.60 dB (ss, bcs, 105 C, 1.08 V) | extracted (bmx_core.toml) | met |
| IIP3, two -30 dBm tones (iip3) | >= -10 dBm | -4.07 / -3.45 dBm | -4.94 dBm (ff_cold, 1.08 V); all schematics -3.98 dBm (ss_cold, 1.08 V) | -5.28 dBm (ss, bcs, -40 C, 1.08 V) | extracted | met |
| SSB noise figure at 100 MHz, **estimate** (nf_ssb) | <= 14 dB | 8.47 / 8.33 dB | 9.25 dB (ff_hot, 1.08 V); all schematics 9.12 dB (ff_hot, 1.08 V) | - | extracted, estimate | met |
| LO leakage into the RF port, worst of 30 seeds (lo_leakage) | <= -55 dBm | -69.46 dBm (tt sample 7) | - | - | extracted | met |
| IF DC offset, untrimmed, 3 sigma of 30 seeds (if_offset) | +-20 mV | mean -+ 3 sigma: -3.75 to +3.28 mV | - | - | extracted | met |
| power at 1.2 V, 27 C (power) | <= 11 mW | 9.61 mW | - | - | extracted | met |
| model agreement, each corner (model_agreement) | +-1 dB | -0.28 dB | -0.32 dB (ff_cold) | - | model against extracted | met |
| stretch: input P1dB from the model's sweep (p1db_stretch) | >= -18 dBm | -12.61 dBm | -14.34 dBm (ss_cold) | - | model | met (stretch; transistors below) |
| stretch: SSB noise figure, **estimate** (nf_stretch) | <= 11 dB | 8.47 / 8.33 dB | 9.25 dB (ff_hot, 1.08 V) | - | extracted, estimate | met (stretch) |

The project's own rows (budgets of the architecture and the design reviews, not limits of the
specification):

| row | bound | tt | worst (where) | worst at the crossings (where) | source | status |
|---|---|---|---|---|---|---|
| model_agreement_supply, every corner at 1.08 and 1.32 V | +-1 dB | -0.27 / -0.28 dB | -0.32 dB (ff_cold, 1.32 V) | - | model against extracted | met |
| cg_model, the model's gain at every corner | >= 8 dB | 12.32 dB | 10.58 dB (ff_hot) | - | model | met |
| headroom_gm, M_GM's V_DS - V_dsat at the LO crossing | >= 0.05 V | 0.075 / 0.103 V | 0.072 V (ss_hot, 1.08 V) | - | extracted | met |
| headroom_gm_mismatch, the same, 8 seeds at ss_cold and ss_hot, 1.08 V | >= 0.05 V | - | 0.062 V (ss_hot, 1.08 V sample 3) | - | extracted | met |
| headroom_switch, the switch's V_DS - V_ov at the IF trough | >= 0.05 V | 0.177 / 0.392 V | 0.106 V (ss_hot, 1.08 V) | - | extracted | met |
| headroom_switch_mismatch, the same, 8 seeds at ss_cold and ss_hot, 1.08 V | >= 0.05 V | - | 0.056 V (ss_hot, 1.08 V sample 8) | - | extracted | met |
| replica_share, I(M_F) over its branch in the switch replica | >= 0.2 | 0.343 / 0.322 | 0.312 (ff_cold, 1.32 V) | - | extracted | met |
| replica_share_mismatch, the same, 8 seeds at ss_cold and ss_hot | >= 0.2 | - | 0.291 (ss_cold, 1.32 V sample 4) | - | extracted | met |
| headroom_sink, the follower sink's V_DS - V_dsat | >= 0.05 V | 0.237 / 0.449 V | 0.172 V (ss_cold, 1.08 V) | 0.203 V (ss, bcs, -40 C, 1.08 V) | extracted | met |
| headroom_sink_two_tone, the same with both IIP3 tones | >= 0.05 V | 0.185 / 0.395 V | 0.111 V (ss_cold, 1.08 V) | 0.147 V (ss, bcs, -40 C, 1.08 V) | extracted | met |
| offset_settled, drift of the offset over the window, every seed | +-0.5 mV | - | 0.007 mV (tt sample 7) | - | extracted | met |
| cg_design_target, 9.5 dB on the core's schematic | >= 9.5 dB | 12.15 / 12.64 dB | 10.08 dB (ff_hot, 1.08 V) | - | schematic | met |
| iip3_design_target | >= -6 dBm | -4.07 / -3.45 dBm | -4.94 dBm (ff_cold, 1.08 V) | -5.28 dBm (ss, bcs, -40 C, 1.08 V) | extracted | met |
| cg_tt_target, the gain at tt, 1.2 V | >= 12.5 dB | 12.58 dB | - | - | extracted | met |
| power_target, at 1.2 V, 27 C | <= 10 mW | 9.61 mW | - | - | extracted | met |
| p1db_agreement, the model's P1dB less the transistors' (DR-19) | +-1 dB | 1.26 dB | 2.39 dB (ss_hot p1db_sweep=1) | - | model against extracted | **missed** |

**Worst at the crossings**: make crossings of 2026-12-25 09:53 UTC, 1.5 min, commit 7b68c12, work tree dirty: README.md, doc/design-notes.md, signoff/pending (`make crossings`, doc/results/crossings.csv; outside CI, not a
sign-off). The crossings pair slow MOS with bcs passives and fast MOS with wcs passives (rppd and MIM), each at
-40 and 105 C and at 1.08 and 1.32 V: eight corners that the five above never reach (design review DR-21). They run
mix, iip3, headroom, the drawn core's own bench and the block checks (extracted core); '-' stands where they do
not run the row's bench, or where the row is held at one corner or under mismatch.

**Figure of merit** CG + IIP3 - NF - 10 log10(P / 1 mW), each term at the same point (mix, iip3, nf, extracted
core): -9.4 / -9.4 dB at tt, 1.08 / 1.32 V (12.31 dB, -4.07 dBm, 8.47 dB, 8.33 mW at 1.08 V); least -12.1 dB at ff_hot, 1.08 V
(10.27 dB, -3.59 dBm, 9.25 dB, 9.00 mW).

## Headroom at 1.08 V and -40 C (ss_cold)

From mix (RF -30 dBm), iip3 (two tones) and headroom (the figures inside the core's devices), all on the
extracted blocks, the run above:

| item | figure |
|---|---|
| load drop (VDD less the IF node's mean) | 0.315 V (IF node's mean 0.765 V) |
| swing on the IF node, peak about its mean, one tone | 0.155 V, of which the LO fundamental 0.080 V a side |
| the same, two tones | 0.230 V |
| IF node's trough, one tone / two tones | 0.610 V / 0.533 V |
| TAIL in the on-state | 0.374 V |
| switch V_DS at the trough (trough less TAIL on) | 0.237 V; V_DS - V_ov 0.166 V (headroom bench) |
| TAIL at the LO crossing | 0.224 V |
| M_GM's V_dsat, and its V_DS - V_dsat at the crossing | 0.151 V, 0.073 V (I_D 2.86 mA) |
| follower sink's V_DS - V_dsat, one tone / two tones | 0.172 V / 0.111 V |

TAIL at the LO crossing (mix, least over the window) at both supply ends, and how far it moves with the
supply: the switch replica holds it to M_GM's V_dsat plus its margin at every corner (design notes R1, R2).

| corner | 1.08 V | 1.32 V | moves (mV) |
|---|---|---|---|
| tt | 0.254 | 0.280 | 27 |
| ss_cold | 0.224 | 0.249 | 25 |
| ss_hot | 0.280 | 0.312 | 32 |
| ff_cold | 0.233 | 0.255 | 23 |
| ff_hot | 0.293 | 0.322 | 29 |

## LO and other tones at the IF output (DR-16)

The 900 MHz LO at the IF output, differential: 148 mV peak at tt, 136 to
162 mV over the corners and supply ends; on the core's IF node 89 mV a side at tt
(80 to 100 mV). At tt with RF -30 dBm the IF tone is 68.0 mV, the RF
feedthrough 0.01 mV and the 1.8 GHz (2 LO) tone 0.04 mV at the output (mix, extracted
core). The IF node's single-pole equivalent is 229 MHz at tt 1.08 V (H_IF -0.76 dB; nf bench,
extracted); the bleeder makes 11 % of F_rf there. A following stage should filter 900 MHz.

## Power by block

At tt, 1.2 V, 27 C, LO at rest (model bench's operating point, extracted); with the LO running,
the whole mixer draws 9.61 mW (mix, the power row).

| block | current (mA) | power at 1.2 V (mW) |
|---|---|---|
| core (M_GM's current, from VDD through the loads and the bleeder) | 2.85 | 3.42 |
| LO buffer and switch replica | 1.86 | 2.24 |
| two IF followers | 2.77 | 3.32 |
| bias, with the 100 uA reference | 0.21 | 0.25 |
| total | 7.68 | 9.22 |

## The model against the transistors

`model/mixer.py` computes CG = (2/pi) g_m,rf R_L . eta_sw . eta_tail . H_IF . a_out from parameters that
`model/bench.py` simulates at the corner on signoff's netlists (all four leaves extracted): M_GM's g_m from a
-40 dBm tone at 1 GHz with the LO running and TAIL and the loads real, eta_sw the commutation's loss from a DC
step with the IF nodes held, eta_tail = |g_s - j w C_ds| / |g_s + j w (C_tail + C_ds)| from TAIL's admittance
at 1 GHz with the IF nodes held and the off switch's C_ds from an AC run, the IF nodes' impedance with the
switches commutating, the followers' a_out, and for the large signal the transconductor's DC transfer with
the switches' current clipped where the bleeder's k I_D leaves none, a clipping table of the switches against
the IF node's voltage and the followers' own compression. cg_circuit and the transistors' P1dB are the whole
mixer's transients in the same bench run (mix's circuit, -30 to -5 dBm). Factors in dB:
(2/pi) g_m,rf R_L / eta_sw / eta_tail / H_IF / a_out.

| corner | model CG (dB) | circuit CG (dB) | cg_error (dB) | factors (dB) | model P1dB (dBm) | transistors' P1dB (dBm) | P1dB, model less transistors (dB) | model IIP3, transconductor alone (dBm) | model NF, ideal switches (dB, estimate) |
|---|---|---|---|---|---|---|---|---|---|
| tt (1.2 V) | 12.32 | 12.59 | -0.28 | 15.29 / +0.06 / -0.02 / -1.68 / -1.32 | -12.6 | -13.9 | +1.26 | 1.4 | 6.1 |
| ss_cold (1.08 V) | 13.72 | 13.99 | -0.27 | 16.73 / +0.13 / -0.01 / -1.93 / -1.20 | -14.3 | -15.8 | +1.50 | 0.4 | 6.0 |
| ss_hot (1.08 V) | 10.88 | 11.10 | -0.21 | 14.58 / +0.00 / -0.03 / -2.17 / -1.51 | -12.7 | -15.0 | +2.39 | 0.1 | 6.6 |
| ff_cold (1.32 V) | 13.28 | 13.60 | -0.32 | 15.69 / +0.10 / -0.02 / -1.31 / -1.18 | -13.1 | -14.0 | +0.86 | 3.7 | 5.8 |
| ff_hot (1.32 V) | 10.58 | 10.87 | -0.29 | 13.59 / -0.04 / -0.04 / -1.47 / -1.46 | -10.9 | -12.5 | +1.57 | 2.5 | 6.4 |

At tt: g_m at 1 GHz 31.2 mS (the DC step's mean with the LO on 32.1 mS), eta_sw 1.007, TAIL's g_s 27.9 mS,
C_tail 258 fF, the off switch's C_ds 83 fF, the bleeder's 1.02 mA, R_L 292 ohm, |Z_diff| at 100 MHz
482 ohm, a_out 0.859, M_GM's gamma 0.86; the bench's output names the run each parameter came from. The model's IIP3 counts the transconductor only and its noise figure
ideal switches (the architecture's formula): both are far from the circuit's (the switches' triode at
the trough limits IIP3, the switches and the LO chain add noise), and neither gates anything.

Mismatch at tt: offset 3 sigma 2.84 mV from Pelgrom (A_VT from the kit's mismatch library),
2.88 mV over 1,000 draws of the model, against a mean -+ 3 sigma of -3.75 to +3.28 mV
over the 30 transistor seeds; LO leakage worst of the first 30 draws -76.4 dBm, 99.9th percentile of 1,000
-74.4 dBm, against -69.46 dBm over the transistor seeds.

**P1dB.** The model's sweep (-30 to -10 dBm, on to -4 dBm where -10 dBm does not reach it) against the
transistors' (mix's circuit in the model bench at -30, -20, -16, -14, -12, -10, -8, -6, -5 dBm, linear between
points): the table above. The transistors compress earlier than the model at every corner, at four of the five by more than the 1 dB
that the row p1db_agreement allows (pending; design notes M7): read P1dB from the transistors' column.

## The drawn blocks

Each leaf is drawn by one short Magic script from the kit's generators (`layout/CELL.tcl`, `make layout`) and
signed off as its own configuration (signoff/CELL.toml, kind analog: the kit's KLayout DRC deck, LVS, the
extraction, and one row on the block alone, driven and loaded as in the whole mixer, at every corner and both
supply ends). The four together: **65281 um^2** (the sum of their bounding boxes; no top level is drawn).

| block | area (um^2) | wiring (fF) | DRC | LVS | its own row | worst (where) | status | verdict |
|---|---|---|---|---|---|---|---|---|
| bmx_core | 9470 | 439 | pass | pass | core_cg: the core's gain at IFP_C, IFN_C, >= 8 | 12.09 dB (ff_hot, 1.08 V) | met | PASS |
| bmx_lobuf | 40339 | 458 | pass | open, pending (bmx_lobuf:lvs, tool) | lobuf_gm_headroom: M_GM's V_DS - V_dsat at the LO crossing, >= 0.05 | 0.094 V (ss_hot, 1.08 V) | met | OPEN |
| bmx_sf | 6076 | 213 | pass | open, pending (bmx_sf:lvs, tool) | sf_h_ac: the input coupling's H_AC at 100 MHz, >= -0.6 | -0.418 dB (ff_hot, 1.08 V) | met | OPEN |
| bmx_bias | 9396 | 98 | pass | open, pending (bmx_bias:lvs, tool) | bias_current: the bias's current with IREF, <= 0.25 | 0.219 mA (ff_hot, 1.32 V) | met | OPEN |

LVS of the three blocks with an isolated p-well (isolbox) stands in signoff/pending as a 'tool:' item: signoff
refuses the schematic's isolbox before comparing; the project's extraction is matched device by device by nets, W
and L (layout/fingers.py) and signoff's netgen comparison of it with the schematic matches (design notes T1).

![bmx_core layout](bmx_core_layout.png)
![bmx_lobuf layout](bmx_lobuf_layout.png)
![bmx_sf layout](bmx_sf_layout.png)
![bmx_bias layout](bmx_bias_layout.png)

The layouts as drawn: bmx_core, bmx_lobuf, bmx_sf, bmx_bias (`layout/render.py` from the GDS that `make layout`
writes).

## Planted faults and what caught them

- `load_length_slip`: caught by spec:cg_typical: -15.7637 dB (at least 10) at tt
- `coupling_cap_slip`: caught by spec:cg_model: -2.42047 dB (at least 8) at ff_hot; 5 values from -2.4205 to 2.536, 5 outside
- `core_drain_via_slip`: caught by lvs:bmx_core: sg13_lv_nmos: 15 in the layout, 3 in the schematic (parallel ones as one); 23 nets in the layout, 11 in the schematic; in the layout, port VSS also has 12 sg13_lv_nmos body (and more; the run's report.json holds the whole)

## Plots

Gain against RF power (model lines, transistor points; `doc/plots.py`), from `make sweeps` on commit a49396a,
before the LO buffer, followers and bias were drawn and R_L was raised 3 %; not rerun on this design (the
transistors' P1dB of this design is in the model table above):
![gain against RF power](gain_vs_rf.png)

Gain and noise estimate over the corners and supply ends (`doc/plots.py`, doc/results/corners.csv):
![corners](corners.png)

The long sweeps (`make sweeps`, transistors with the extracted core; `doc/results/plot_sweeps.py`),
each captioned with its CSV and the commit of its run (a49396a: only the core drawn, R_L 3 % lower; not rerun):

![gain against IF frequency](sweep_if_freq.png)
![gain against LO power](sweep_lo_power.png)
![IIP3 against LO power](sweep_iip3_lo.png)
![two-tone output spectrum](sweep_tones.png)
