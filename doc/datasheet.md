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

Run of every figure below, unless another is named: **the CI run of 2026-12-25, bash .ci/run on a clean clone of commit 5e44924 with an empty HOME, 8 cores, 588 s, exit 0**. `signoff run signoff/boumix.toml`
ended **PASS** (not signed off while rows stand in `signoff/pending`), `signoff run
signoff/bmx_core.toml` ended **PASS**. Source of each figure, as named beside it:
- **extracted**: the whole mixer on transistors with the drawn core (M_GM, switches, loads, bleeder)
  extracted from its layout by Magic (wiring capacitance; each MOS's fingers merged into one multi-finger
  device that keeps its schematic name, layout/extract.tcl and layout/fingers.py), the bias, LO buffer and
  followers as schematics with estimated wire loads between them and the core;
- **schematic**: the same with the core's schematic (the mix_sch bench of the design target, and CI's side run);
- **model**: `model/mixer.py` on parameters simulated at the corner (`model/bench.py`).
The noise figure is an **estimate** wherever it appears (.noise at the IF with the square-wave
noise-folding sum; ngspice has no periodic noise analysis).

## Pins

| pin | function | DC level (tt, LO at rest; model bench's operating point, extracted core) |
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
| conversion gain at typical (cg_typical) | >= 10 dB | 12.53 dB | - | - | extracted | met |
| conversion gain, every corner (cg_corners) | >= 8 dB | 12.27 / 12.74 dB | 10.26 dB (ff_hot, 1.08 V); schematic core 10.06 dB (ff_hot, 1.08 V) | 9.72 dB (ss, bcs, 105 C, 1.08 V) | extracted | met |
| the drawn core's own gain at IFP_C, IFN_C (bmx_core: core_cg) | >= 8 dB | 13.71 / 14.07 dB | 11.89 dB (ff_hot, 1.08 V) | 11.39 dB (ss, bcs, 105 C, 1.08 V) | extracted (bmx_core.toml) | met |
| IIP3, two -30 dBm tones (iip3) | >= -10 dBm | -3.66 / -2.90 dBm | -4.49 dBm (ff_cold, 1.08 V); schematic core -3.82 dBm (ff_cold, 1.08 V) | -5.02 dBm (ff, wcs, 105 C, 1.08 V) | extracted | met |
| SSB noise figure at 100 MHz, **estimate** (nf_ssb) | <= 14 dB | 8.33 / 8.22 dB | 9.12 dB (ff_hot, 1.08 V); schematic core 9.14 dB (ff_hot, 1.08 V) | - | extracted, estimate | met |
| LO leakage into the RF port, worst of 30 seeds (lo_leakage) | <= -55 dBm | -69.16 dBm (tt sample 7) | - | - | extracted | met |
| IF DC offset, untrimmed, 3 sigma of 30 seeds (if_offset) | +-20 mV | mean -+ 3 sigma: -3.76 to +3.87 mV | - | - | extracted | met |
| power at 1.2 V, 27 C (power) | <= 11 mW | 9.62 mW | - | - | extracted | met |
| model agreement, each corner (model_agreement) | +-1 dB | -0.04 dB | -0.09 dB (ff_cold) | - | model against extracted | met |
| stretch: input P1dB from the model's sweep (p1db_stretch) | >= -18 dBm | -11.87 dBm | -13.92 dBm (ss_cold) | - | model | met (stretch; transistors below) |
| stretch: SSB noise figure, **estimate** (nf_stretch) | <= 11 dB | 8.33 / 8.22 dB | 9.12 dB (ff_hot, 1.08 V) | - | extracted, estimate | met (stretch) |

The project's own rows (budgets of the architecture and the design reviews, not limits of the
specification):

| row | bound | tt | worst (where) | worst at the crossings (where) | source | status |
|---|---|---|---|---|---|---|
| model_agreement_supply, every corner at 1.08 and 1.32 V | +-1 dB | -0.02 / -0.05 dB | -0.09 dB (ff_cold, 1.32 V) | - | model against extracted | met |
| cg_model, the model's gain at every corner | >= 8 dB | 12.50 dB | 10.76 dB (ff_hot) | - | model | met |
| headroom_gm, M_GM's V_DS - V_dsat at the LO crossing | >= 0.05 V | 0.077 / 0.105 V | 0.074 V (ss_hot, 1.08 V) | - | extracted | met |
| headroom_gm_mismatch, the same, 8 seeds at ss_cold and ss_hot, 1.08 V | >= 0.05 V | - | 0.065 V (ss_hot, 1.08 V sample 3) | - | extracted | met |
| headroom_switch, the switch's V_DS - V_ov at the IF trough | >= 0.05 V | 0.173 / 0.388 V | 0.102 V (ss_hot, 1.08 V) | - | extracted | met |
| headroom_switch_mismatch, the same, 8 seeds at ss_cold and ss_hot, 1.08 V | >= 0.05 V | - | 0.053 V (ss_hot, 1.08 V sample 8) | - | extracted | met |
| replica_share, I(M_F) over its branch in the switch replica | >= 0.2 | 0.343 / 0.322 | 0.312 (ff_cold, 1.32 V) | - | extracted | met |
| replica_share_mismatch, the same, 8 seeds at ss_cold and ss_hot | >= 0.2 | - | 0.291 (ss_cold, 1.32 V sample 4) | - | extracted | met |
| headroom_sink, the follower sink's V_DS - V_dsat | >= 0.05 V | 0.234 / 0.446 V | 0.170 V (ss_cold, 1.08 V) | 0.200 V (ss, bcs, -40 C, 1.08 V) | extracted | met |
| headroom_sink_two_tone, the same with both IIP3 tones | >= 0.05 V | 0.183 / 0.392 V | 0.109 V (ss_cold, 1.08 V) | 0.144 V (ss, bcs, -40 C, 1.08 V) | extracted | met |
| offset_settled, drift of the offset over the window, every seed | +-0.5 mV | - | 0.007 mV (tt sample 7) | - | extracted | met |
| cg_design_target, 9.5 dB on the core's schematic | >= 9.5 dB | 12.10 / 12.56 dB | 10.06 dB (ff_hot, 1.08 V) | - | schematic | met |
| iip3_design_target | >= -6 dBm | -3.66 / -2.90 dBm | -4.49 dBm (ff_cold, 1.08 V) | -5.02 dBm (ff, wcs, 105 C, 1.08 V) | extracted | met |
| cg_tt_target, the gain at tt, 1.2 V | >= 12.5 dB | 12.53 dB | - | - | extracted | met |
| power_target, at 1.2 V, 27 C | <= 10 mW | 9.62 mW | - | - | extracted | met |

**Worst at the crossings**: make crossings of 2026-12-25 07:03 UTC, 1.3 min, commit a547f0c, work tree clean (`make crossings`, doc/results/crossings.csv; outside CI, not a
sign-off). The crossings pair slow MOS with bcs passives and fast MOS with wcs passives (rppd and MIM), each at
-40 and 105 C and at 1.08 and 1.32 V: eight corners that the five above never reach (design review DR-21). They run
mix, iip3, headroom, the drawn core's own bench and the block checks (extracted core); '-' stands where they do
not run the row's bench, or where the row is held at one corner or under mismatch.

**Figure of merit** CG + IIP3 - NF - 10 log10(P / 1 mW), each term at the same point (mix, iip3, nf, extracted
core): -8.9 / -8.8 dB at tt, 1.08 / 1.32 V (12.27 dB, -3.66 dBm, 8.33 dB, 8.34 mW at 1.08 V); least -11.7 dB at ff_hot, 1.08 V
(10.26 dB, -3.24 dBm, 9.12 dB, 9.01 mW).

## Headroom at 1.08 V and -40 C (ss_cold)

From mix (RF -30 dBm), iip3 (two tones) and headroom (the figures inside the core's devices), all on the
extracted core, the run above:

| item | figure |
|---|---|
| load drop (VDD less the IF node's mean) | 0.308 V (IF node's mean 0.772 V) |
| swing on the IF node, peak about its mean, one tone | 0.156 V, of which the LO fundamental 0.080 V a side |
| the same, two tones | 0.229 V |
| IF node's trough, one tone / two tones | 0.616 V / 0.540 V |
| TAIL in the on-state | 0.380 V |
| switch V_DS at the trough (trough less TAIL on) | 0.236 V; V_DS - V_ov 0.161 V (headroom bench) |
| TAIL at the LO crossing | 0.226 V |
| M_GM's V_dsat, and its V_DS - V_dsat at the crossing | 0.151 V, 0.075 V (I_D 2.88 mA) |
| follower sink's V_DS - V_dsat, one tone / two tones | 0.170 V / 0.109 V |

TAIL at the LO crossing (mix, least over the window) at both supply ends, and how far it moves with the
supply: the switch replica holds it to M_GM's V_dsat plus its margin at every corner (design notes R1, R2).

| corner | 1.08 V | 1.32 V | moves (mV) |
|---|---|---|---|
| tt | 0.255 | 0.283 | 27 |
| ss_cold | 0.226 | 0.251 | 25 |
| ss_hot | 0.282 | 0.314 | 33 |
| ff_cold | 0.234 | 0.257 | 23 |
| ff_hot | 0.295 | 0.323 | 29 |

## LO and other tones at the IF output (DR-16)

The 900 MHz LO at the IF output, differential: 149 mV peak at tt, 137 to
164 mV over the corners and supply ends; on the core's IF node 89 mV a side at tt
(79 to 100 mV). At tt with RF -30 dBm the IF tone is 67.6 mV, the RF
feedthrough 0.01 mV and the 1.8 GHz (2 LO) tone 0.01 mV at the output (mix, extracted
core). The IF node's single-pole equivalent is 231 MHz at tt 1.08 V (H_IF -0.75 dB; nf bench,
extracted core); the bleeder makes 11 % of F_rf there. A following stage should filter 900 MHz.

## Power by block

At tt, 1.2 V, 27 C, LO at rest (model bench's operating point, extracted core); with the LO running,
the whole mixer draws 9.62 mW (mix, the power row).

| block | current (mA) | power at 1.2 V (mW) |
|---|---|---|
| core (M_GM's current, from VDD through the loads and the bleeder) | 2.85 | 3.42 |
| LO buffer and switch replica | 1.86 | 2.24 |
| two IF followers | 2.77 | 3.32 |
| bias, with the 100 uA reference | 0.21 | 0.25 |
| total | 7.69 | 9.22 |

## The model against the transistors

`model/mixer.py` computes CG = (2/pi) g_m R_L . eta_sw . H_IF . a_out from parameters that
`model/bench.py` simulates at the corner on signoff's netlists (extracted core): g_m and the
transconductor's large-signal transfer at the balanced hold, the commutation's LO fundamental with the IF
nodes held (eta_sw), the IF nodes' impedance with the switches commutating, the followers' a_out, a
clipping table of the switches against the IF node's voltage. cg_circuit is the whole mixer's transient
in the same bench run. Factors in dB: (2/pi) g_m R_L / eta_sw / H_IF / a_out.

| corner | model CG (dB) | circuit CG (dB) | cg_error (dB) | factors (dB) | model P1dB (dBm) | model IIP3, transconductor alone (dBm) | model NF, ideal switches (dB, estimate) |
|---|---|---|---|---|---|---|---|
| tt (1.2 V) | 12.50 | 12.54 | -0.04 | 15.33 / +0.09 / -1.62 / -1.30 | -11.9 | 1.5 | 6.1 |
| ss_cold (1.08 V) | 13.90 | 13.93 | -0.03 | 16.78 / +0.16 / -1.86 / -1.18 | -13.9 | 0.5 | 6.0 |
| ss_hot (1.08 V) | 11.10 | 11.07 | +0.03 | 14.63 / +0.04 / -2.08 / -1.49 | -12.4 | 0.2 | 6.6 |
| ff_cold (1.32 V) | 13.44 | 13.53 | -0.09 | 15.73 / +0.12 / -1.25 / -1.16 | -11.0 | 3.8 | 5.8 |
| ff_hot (1.32 V) | 10.76 | 10.83 | -0.07 | 13.61 / -0.01 / -1.40 / -1.44 | -9.7 | 2.6 | 6.4 |

At tt: g_m with the LO running 32.3 mS, eta_sw 1.010, R_L 285 ohm, |Z_diff| at 100 MHz 472 ohm,
a_out 0.861, M_GM's gamma 0.86. The model's IIP3 counts the transconductor only and its noise figure
ideal switches (the architecture's formula): both are far from the circuit's (the switches' triode at
the trough limits IIP3, the switches and the LO chain add noise), and neither gates anything.

Mismatch at tt: offset 3 sigma 2.84 mV from Pelgrom (A_VT from the kit's mismatch library),
2.88 mV over 1,000 draws of the model, against a mean -+ 3 sigma of -3.76 to +3.87 mV
over the 30 transistor seeds; LO leakage worst of the first 30 draws -76.0 dBm, 99.9th percentile of 1,000
-74.1 dBm, against -69.16 dBm over the transistor seeds.

**P1dB.** The model's sweep (-30 to -10 dBm, on to -4 dBm where -10 dBm does not reach it) gives the
P1dB in the table above. Transistor transients with the extracted core (`make sweeps`,
doc/results/rf_power.csv; gain in dB, compression against -30 dBm in brackets):

| corner | -30 dBm | -20 dBm | -15 dBm | -10 dBm |
|---|---|---|---|---|
| tt | 12.53 (0.00) | 12.39 (0.14) | 11.92 (0.60) | 9.26 (3.26) |
| ss_cold | 13.91 (0.00) | 13.71 (0.20) | 12.68 (1.23) | 8.37 (5.54) |
| ss_hot | 11.05 (0.00) | 10.87 (0.19) | 10.16 (0.89) | 7.06 (4.00) |
| ff_cold | 13.52 (0.00) | 13.37 (0.15) | 12.88 (0.64) | 10.56 (2.96) |
| ff_hot | 10.81 (0.00) | 10.70 (0.11) | 10.39 (0.43) | 8.90 (1.91) |

The transistors compress earlier than the model (design notes, M3, B4): read P1dB from the transistor
points above (about -15.6 dBm at ss_cold 1.08 V, where the table's -15 dBm point has lost 1.2 dB).

## The drawn core

`bmx_core` (M_GM with end dummies, the switch pair as ABBA common centroid, interdigitated loads, the
IF capacitors beside them, the bleeder beside M_GM), drawn by `layout/bmx_core.tcl` in Magic from the kit's
generators: **9582 um^2**; DRC clean in the kit's KLayout deck, LVS match, 439 fF of wiring
extracted (bmx_core.toml, the same run).

![layout](bmx_core_layout.png)

The layout as drawn (`layout/render.py` from the GDS that `make layout` writes).

## Planted faults and what caught them

- `load_length_slip`: caught by spec:cg_typical: -14.7015 dB (at least 10) at tt
- `coupling_cap_slip`: caught by spec:cg_model: -2.10382 dB (at least 8) at ff_hot; 5 values from -2.1038 to 2.7889, 5 outside
- `core_drain_via_slip`: caught by lvs:bmx_core: sg13_lv_nmos: 15 in the layout, 3 in the schematic (parallel ones as one); 23 nets in the layout, 11 in the schematic; in the layout, port VSS also has 12 sg13_lv_nmos body (and more; the run's report.json holds the whole)

## Plots

Gain against RF power (model lines, transistor points; `doc/plots.py`):
![gain against RF power](gain_vs_rf.png)

Gain and noise estimate over the corners and supply ends (`doc/plots.py`, doc/results/corners.csv):
![corners](corners.png)

The long sweeps (`make sweeps`, transistors with the extracted core; `doc/results/plot_sweeps.py`),
each captioned with its CSV and the commit of its run:

![gain against IF frequency](sweep_if_freq.png)
![gain against LO power](sweep_lo_power.png)
![IIP3 against LO power](sweep_iip3_lo.png)
![two-tone output spectrum](sweep_tones.png)
