# BOUMIX datasheet

<!-- doc/datasheet.md is generated: python3 doc/datasheet.py LABEL from doc/datasheet.in.md and one CI run.
     Edit the template, not the output. -->

**BOUMIX**: a 1 GHz single-balanced active downconversion mixer (RF 1 GHz, LO 900 MHz, IF 100 MHz) for
an industrial wireless sensor hub, on IHP SG13G2 `sg13_lv` MOS at 1.2 V. An LO-switched
current-commutating pair above a common-source transconductor; every DC level of the core is set by a
replica of the device it protects (the switch gate bias from a switch copy fed in proportion to I_D, the
follower supply from a follower-on-sink copy), so that the load drop gets the headroom that 1.08 V
leaves. The IF is buffered by AC-coupled source followers. There is no logic: the specification asks
for none, and the IP has no logic bench or flow.

Run of every figure below, unless another is named: **CI run of 2026-12-25 on a clean clone of commit 6008ea3 (bash .ci/run, empty HOME, 8 cores, 216 s)**. `signoff run signoff/boumix.toml`
ended **OPEN** (not signed off while rows stand in `signoff/pending`), `signoff run
signoff/bmx_core.toml` ended **PASS**. Source of each figure, as named beside it:
- **extracted**: the whole mixer on transistors with the drawn core (M_GM, switches, loads) extracted
  from its layout by Magic (wiring capacitance; each MOS's fingers merged into one multi-finger device,
  layout/extract.tcl and layout/fingers.py), the bias, LO buffer and followers as schematics;
- **schematic**: the same with the core's schematic (the headroom and nf benches, and CI's side run);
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
| mismatch | 30 fixed seeds at tt (offset, leakage) |

## Every row of the specification

'tt' is the typical corner at 1.2 V, or 1.08 / 1.32 V where the row runs at both supply ends.

| row | limit | tt | worst (where) | source | status |
|---|---|---|---|---|---|
| conversion gain at typical (cg_typical) | >= 10 dB | 11.98 dB | - | extracted | met |
| conversion gain, every corner (cg_corners) | >= 8 dB | 11.62 / 12.31 dB | 9.35 dB (ff_hot, 1.08 V); schematic core 9.15 dB (ff_hot, 1.08 V) | extracted | met |
| IIP3, two -30 dBm tones (iip3) | >= -10 dBm | -5.01 / -0.48 dBm | -7.23 dBm (ff_hot, 1.08 V); schematic core -7.38 dBm (ff_hot, 1.08 V) | extracted | met |
| SSB noise figure at 100 MHz, **estimate** (nf_ssb) | <= 14 dB | 8.71 / 8.59 dB | 9.64 dB (ff_hot, 1.08 V) | schematic | met |
| LO leakage into the RF port, worst of 30 seeds (lo_leakage) | <= -55 dBm | -72.60 dBm (tt sample 23) | - | extracted | met |
| IF DC offset, 3 sigma of 30 seeds (if_offset) | +-20 mV | mean -+ 3 sigma: -2.89 to +4.96 mV | - | extracted | met |
| power at 1.2 V, 27 C (power) | <= 11 mW | 9.60 mW | - | extracted | met |
| model agreement, each corner (model_agreement) | +-1 dB | -0.18 dB | -0.25 dB (ff_cold) | model against extracted | met |
| stretch: input P1dB from the model's sweep (p1db_stretch) | >= -18 dBm | -11.72 dBm | -13.93 dBm (ss_cold) | model | met (stretch; transistors below) |
| stretch: SSB noise figure, **estimate** (nf_stretch) | <= 11 dB | 8.71 / 8.59 dB | 9.64 dB (ff_hot, 1.08 V) | schematic | met (stretch) |

The project's own rows (budgets of the architecture and the design reviews, not limits of the
specification):

| row | bound | tt | worst (where) | source | status |
|---|---|---|---|---|---|
| model_agreement_supply, every corner at 1.08 and 1.32 V | +-1 dB | -0.12 / -0.21 dB | -0.25 dB (ff_cold, 1.32 V) | model against extracted | met |
| cg_model, the model's gain at every corner | >= 8 dB | 11.80 dB | 10.10 dB (ff_hot) | model | met |
| headroom_gm, M_GM's V_DS - V_dsat at the LO crossing | >= 0.05 V | 0.075 / 0.149 V | 0.054 V (ss_cold, 1.08 V) | schematic | met |
| headroom_switch, the switch's V_DS - V_ov at the IF trough | >= 0.05 V | 0.017 / 0.134 V | -0.042 V (ss_hot, 1.08 V) | schematic | **missed at 1.08 V**, pending after three recorded attempts |
| headroom_sink, the follower sink's V_DS - V_dsat | >= 0.05 V | 0.223 / 0.428 V | 0.162 V (ss_cold, 1.08 V) | extracted | met |
| headroom_sink_two_tone, the same with both IIP3 tones | >= 0.05 V | 0.175 / 0.375 V | 0.106 V (ss_cold, 1.08 V) | extracted | met |
| offset_settled, drift of the offset over the window, every seed | +-0.5 mV | - | -0.089 mV (tt sample 3) | extracted | met |
| cg_design_target, 9.5 dB on the core's schematic | >= 9.5 dB | 11.43 / 12.10 dB | 9.15 dB (ff_hot, 1.08 V) | schematic | **missed**, pending after three recorded attempts |
| iip3_design_target | >= -6 dBm | -5.01 / -0.48 dBm | -7.23 dBm (ff_hot, 1.08 V) | extracted | **missed** at hot 1.08 V, pending |

## Headroom at 1.08 V and -40 C (ss_cold)

From mix (extracted core, RF -30 dBm), iip3 (two tones) and headroom (core's schematic, for the figures
inside the core's devices), the run above:

| item | figure |
|---|---|
| load drop (VDD less the IF node's mean) | 0.409 V (IF node's mean 0.671 V) |
| swing on the IF node, peak about its mean, one tone | 0.169 V, of which the LO fundamental 0.097 V a side |
| the same, two tones | 0.237 V |
| IF node's trough, one tone / two tones | 0.502 V / 0.432 V |
| TAIL in the on-state | 0.356 V |
| switch V_DS at the trough (trough less TAIL on) | 0.146 V; V_DS - V_ov 0.037 V (headroom bench) |
| TAIL at the LO crossing | 0.205 V |
| M_GM's V_dsat, and its V_DS - V_dsat at the crossing | 0.151 V, 0.054 V (I_D 2.84 mA) |
| follower sink's V_DS - V_dsat, one tone / two tones | 0.162 V / 0.106 V |

The switch's margin falls short of its 0.05 V budget at 1.08 V (least -0.042 V at
ss_hot, 1.08 V); the gain, IIP3 and noise rows are met there. The design notes (items 18
and 22) record the three attempts.

## LO and other tones at the IF output (DR-16)

The 900 MHz LO at the IF output, differential: 191 mV peak at tt, 166 to
224 mV over the corners and supply ends; on the core's IF node 114 mV a side at tt
(97 to 134 mV). At tt with RF -30 dBm the IF tone is 64.2 mV, the RF
feedthrough 0.01 mV and the 1.8 GHz (2 LO) tone 0.02 mV at the output (mix, extracted
core). The IF node's single-pole equivalent is 233 MHz at tt 1.08 V (H_IF -0.74 dB; nf bench,
schematic). A following stage should filter 900 MHz.

## Power by block

At tt, 1.2 V, 27 C, LO at rest (model bench's operating point, extracted core); with the LO running,
the whole mixer draws 9.60 mW (mix, the power row).

| block | current (mA) | power at 1.2 V (mW) |
|---|---|---|
| core (M_GM through the switches and loads) | 2.90 | 3.48 |
| LO buffer and switch replica | 1.87 | 2.24 |
| two IF followers | 2.77 | 3.32 |
| bias, with the 100 uA reference | 0.16 | 0.19 |
| total | 7.69 | 9.23 |

## The model against the transistors

`model/mixer.py` computes CG = (2/pi) g_m R_L . eta_sw . H_IF . a_out from parameters that
`model/bench.py` simulates at the corner on signoff's netlists (extracted core): g_m and the
transconductor's large-signal transfer at the balanced hold, the commutation's LO fundamental with the IF
nodes held (eta_sw), the IF nodes' impedance with the switches commutating, the followers' a_out, a
clipping table of the switches against the IF node's voltage. cg_circuit is the whole mixer's transient
in the same bench run. Factors in dB: (2/pi) g_m R_L / eta_sw / H_IF / a_out.

| corner | model CG (dB) | circuit CG (dB) | cg_error (dB) | factors (dB) | model P1dB (dBm) | model IIP3, transconductor alone (dBm) | model NF, ideal switches (dB, estimate) |
|---|---|---|---|---|---|---|---|
| tt (1.2 V) | 11.80 | 11.98 | -0.18 | 14.99 / -0.02 / -1.87 / -1.30 | -11.7 | 5.9 | 6.1 |
| ss_cold (1.08 V) | 13.06 | 13.25 | -0.19 | 16.24 / +0.06 / -2.06 / -1.18 | -13.9 | -0.1 | 6.0 |
| ss_hot (1.08 V) | 10.17 | 10.20 | -0.03 | 14.13 / -0.04 / -2.43 / -1.49 | -13.2 | 0.8 | 6.6 |
| ff_cold (1.32 V) | 13.04 | 13.29 | -0.25 | 15.73 / -0.01 / -1.52 / -1.16 | -10.9 | 5.2 | 5.7 |
| ff_hot (1.32 V) | 10.10 | 10.24 | -0.14 | 13.42 / -0.12 / -1.77 / -1.44 | -9.6 | 10.7 | 6.3 |

At tt: g_m with the LO running 33.2 mS, eta_sw 0.998, R_L 266 ohm, |Z_diff| at 100 MHz 428 ohm,
a_out 0.861, M_GM's gamma 0.85. The model's IIP3 counts the transconductor only and its noise figure
ideal switches (the architecture's formula): both are far from the circuit's (the switches' triode at
the trough limits IIP3, the switches and the LO chain add noise), and neither gates anything.

Mismatch at tt: offset 3 sigma 2.84 mV from Pelgrom (A_VT from the kit's mismatch library),
2.88 mV over 1,000 draws of the model, against a mean -+ 3 sigma of -2.89 to +4.96 mV
over the 30 transistor seeds; LO leakage worst of the first 30 draws -76.1 dBm, 99.9th percentile of 1,000
-74.1 dBm, against -72.60 dBm over the transistor seeds.

**P1dB.** The model's sweep (-30 to -10 dBm, on to -4 dBm where -10 dBm does not reach it) gives the
P1dB in the table above. Transistor transients with the extracted core (`make sweeps`,
doc/results/rf_power.csv; gain in dB, compression against -30 dBm in brackets):

| corner | -30 dBm | -20 dBm | -15 dBm | -10 dBm |
|---|---|---|---|---|
| tt | 11.98 (0.00) | 11.83 (0.15) | 11.03 (0.95) | 6.81 (5.17) |
| ss_cold | 13.25 (0.00) | 12.99 (0.25) | 11.65 (1.60) | 6.93 (6.32) |
| ss_hot | 10.20 (0.00) | 9.80 (0.40) | 8.49 (1.71) | 4.40 (5.81) |
| ff_cold | 13.29 (0.00) | 13.17 (0.12) | 12.32 (0.97) | 6.74 (6.56) |
| ff_hot | 10.24 (0.00) | 10.11 (0.12) | 9.57 (0.67) | 6.32 (3.92) |

The transistors compress about 3 dB earlier than the model (design notes, M3): read P1dB from the
transistor points, about -15 dBm at tt and -17 dBm at ss_cold.

## The drawn core

`bmx_core` (M_GM with end dummies, the switch pair as ABBA common centroid, interdigitated loads, the
IF capacitors beside them), drawn by `layout/bmx_core.tcl` in Magic from the kit's generators:
**10177 um^2**, 156.9 x 64.9 um; DRC clean in the kit's KLayout deck, LVS match, 405 fF of wiring
extracted (bmx_core.toml, the same run).

![layout](bmx_core_layout.png)

## Planted faults and what caught them

- `load_length_slip`: caught by spec:cg_typical: -34.7928 dB (at least 10) at tt
- `coupling_cap_slip`: caught by spec:cg_model: -2.78311 dB (at least 8) at ff_hot; 5 values from -2.7831 to 1.9347, 5 outside
- `core_drain_via_slip`: caught by lvs:bmx_core: sg13_lv_nmos: 15 in the layout, 3 in the schematic (parallel ones as one); 22 nets in the layout, 10 in the schematic; in the layout, port VSS also has 12 sg13_lv_nmos body (and more; the run's report.json holds the whole)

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
