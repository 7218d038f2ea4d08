# BOUMIX datasheet

<!-- doc/datasheet.md is generated: python3 doc/datasheet.py LABEL from doc/datasheet.in.md and one CI run.
     Edit the template, not the output. -->

BOUMIX is a 1 GHz single-balanced active downconversion mixer (RF 1 GHz, LO 900 MHz, IF 100 MHz) for an
industrial wireless sensor hub, on IHP SG13G2 `sg13_lv` MOS at 1.2 V. An LO-switched current-commutating pair
sits above a common-source transconductor. Every DC level of the core is set by a replica of the device it
protects, so that the load drop gets the headroom that 1.08 V leaves. The switch gate bias comes from a switch
copy fed in proportion to I_D, and the followers' gate level from a follower-on-sink copy. A PMOS bleeder,
referenced to a copy of the transconductor, carries 0.37 of its current into TAIL past the switches and loads,
so the loads drop less at the same gain. The IF is buffered by AC-coupled source followers. The specification
asks for no logic, so there is no logic bench, and there is no feedback amplifier. The switch replica in
bmx_lobuf is a current loop with a zero-current state, which it leaves only by leakage (slowly on slow, cold
silicon). Every supply ramp brings it up, and row startup shows that at every corner.

Run of every figure below, unless another is named: **the CI run of 2026-12-25: bash .ci/run on a clean clone of commit 1937438, empty HOME, 8 cores, 761 s, exit 0**. `signoff run signoff/boumix.toml`
ended **PASS**. The drawn blocks' own configurations ended bmx_core **PASS**, bmx_lobuf
**OPEN**, bmx_sf **OPEN** and bmx_bias **OPEN**; an OPEN configuration is not
signed off, and its open item stands in `signoff/pending` with its reason. Source of each figure, as named beside it:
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
| IREF | reference current in, 100 uA from the system into the bias diode | 0.468 V |
| RF | RF in, 1 GHz from 50 ohm, AC-coupled (C_C 4 pF) | DC-blocked by C_C |
| LOP, LON | LO in, differential 900 MHz, 0 dBm a side into the buffer's 50 ohm | terminated in 50 ohm to VSS inside, coupled to the buffer's pair through 4 pF; 0.000 V |
| IFP, IFN | IF out, differential, into 2 kohm and 0.3 pF a side | 0.664 V |

Inner nets that benches probe and the layout labels: G, TAIL, IFP_C, IFN_C, LOGP, LOGN; bias nets
VBN 0.468 V, VBG 0.468 V, VSFB 1.048 V (tt, LO at rest).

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
| mismatch | 30 fixed seeds at tt (offset, leakage); 8 at ss_cold, ss_hot and ff_hot at 1.08 V (headroom), at ss_cold and ss_hot at both supply ends (the replica's share); 8 at every crossing (make crossings) |

## Every row of the specification

'tt' is the typical corner at 1.2 V, or 1.08 / 1.32 V where the row runs at both supply ends.

| row | limit | tt | worst (where) | worst at the crossings (where) | source | status |
|---|---|---|---|---|---|---|
| conversion gain at typical (cg_typical) | >= 10 dB | 12.84 dB | - | - | extracted | met |
| conversion gain, every corner (cg_corners) | >= 8 dB | 12.58 / 13.07 dB | 10.34 dB (ff_hot, 1.08 V); all schematics 10.52 dB (ff_hot, 1.08 V) | 9.94 dB (ss, bcs, 105 C, 1.08 V) | extracted | met |
| the drawn core's own gain at IFP_C, IFN_C (bmx_core: core_cg) | >= 8 dB | 14.15 / 14.52 dB | 12.14 dB (ff_hot, 1.08 V) | 11.77 dB (ss, bcs, 105 C, 1.08 V) | extracted (bmx_core.toml) | met |
| IIP3, two -30 dBm tones (iip3) | >= -10 dBm | -4.01 / -3.52 dBm | -4.92 dBm (ff_cold, 1.08 V); all schematics -4.65 dBm (ff_cold, 1.08 V) | -5.19 dBm (ss, bcs, -40 C, 1.08 V) | extracted | met |
| SSB noise figure at 100 MHz, **estimate** (nf_ssb) | <= 14 dB | 8.28 / 8.18 dB | 9.15 dB (ff_hot, 1.08 V); all schematics 8.91 dB (ff_hot, 1.08 V) | - | extracted, estimate | met |
| LO leakage into the RF port, worst of 30 seeds (lo_leakage) | <= -55 dBm | -70.13 dBm (tt sample 6) | - | - | extracted | met |
| IF DC offset, untrimmed, 3 sigma of 30 seeds (if_offset) | +-20 mV | mean -+ 3 sigma: -3.29 to +2.93 mV | - | - | extracted | met |
| gain after a supply ramp from 0 V, no initial conditions (startup) | >= 8 dB | 12.84 dB | 10.91 dB (ff_hot) | - | extracted | met |
| power at 1.2 V, 27 C (power) | <= 11 mW | 9.71 mW | - | - | extracted | met |
| model agreement, each corner (model_agreement) | +-1 dB | -0.05 dB | -0.09 dB (ff_cold) | - | model against extracted | met |
| stretch: input P1dB from the model's sweep (p1db_stretch) | >= -18 dBm | -13.93 dBm | -15.82 dBm (ss_cold) | - | model | met (stretch; transistors below) |
| stretch: SSB noise figure, **estimate** (nf_stretch) | <= 11 dB | 8.28 / 8.18 dB | 9.15 dB (ff_hot, 1.08 V) | - | extracted, estimate | met (stretch) |

The project's own rows (budgets of the architecture and the design reviews, not limits of the
specification):

| row | bound | tt | worst (where) | worst at the crossings (where) | source | status |
|---|---|---|---|---|---|---|
| model_agreement_supply, every corner at 1.08 and 1.32 V | +-1 dB | -0.03 / -0.06 dB | -0.09 dB (ff_cold, 1.32 V) | - | model against extracted | met |
| cg_model, the model's gain at every corner | >= 8 dB | 12.81 dB | 10.88 dB (ff_hot) | - | model | met |
| headroom_gm, M_GM's V_DS - V_dsat at the LO crossing | >= 0.05 V | 0.077 / 0.102 V | 0.075 V (ss_hot, 1.08 V) | 0.071 V (ss, bcs, -40 C, 1.08 V) | extracted | met |
| headroom_gm_mismatch, the same, 8 seeds at ss_cold, ss_hot and ff_hot, 1.08 V | >= 0.05 V | - | 0.066 V (ss_hot, 1.08 V sample 5) | 0.062 V (ss, bcs, -40 C, 1.08 V, seed 5) | extracted | met |
| headroom_switch, the switch's V_DS - V_ov at the IF trough | >= 0.05 V | 0.180 / 0.388 V | 0.120 V (ss_hot, 1.08 V) | 0.084 V (ff, wcs, 105 C, 1.08 V) | extracted | met |
| headroom_switch_mismatch, the same, 8 seeds at ss_cold, ss_hot and ff_hot, 1.08 V | >= 0.05 V | - | 0.094 V (ss_hot, 1.08 V sample 4) | 0.059 V (ff, wcs, 105 C, 1.08 V, seed 4) | extracted | met |
| replica_share, I(M_F) over its branch in the switch replica | >= 0.2 | 0.342 / 0.322 | 0.312 (ff_cold, 1.32 V) | 0.312 (ff, wcs, -40 C, 1.32 V) | extracted | met |
| replica_share_mismatch, the same, 8 seeds at ss_cold and ss_hot | >= 0.2 | - | 0.291 (ss_cold, 1.32 V sample 7) | 0.278 (ff, wcs, -40 C, 1.32 V, seed 7) | extracted | met |
| headroom_sink, the follower sink's V_DS - V_dsat | >= 0.05 V | 0.235 / 0.445 V | 0.160 V (ss_cold, 1.08 V) | 0.194 V (ss, bcs, -40 C, 1.08 V) | extracted | met |
| headroom_sink_two_tone, the same with both IIP3 tones | >= 0.05 V | 0.180 / 0.387 V | 0.095 V (ss_cold, 1.08 V) | 0.134 V (ss, bcs, -40 C, 1.08 V) | extracted | met |
| offset_settled, drift of the offset over the window, every seed | +-0.5 mV | - | -0.007 mV (tt sample 4) | - | extracted | met |
| cg_design_target, 9.5 dB on the core's schematic | >= 9.5 dB | 12.62 / 13.10 dB | 10.37 dB (ff_hot, 1.08 V) | - | schematic | met |
| iip3_design_target | >= -6 dBm | -4.01 / -3.52 dBm | -4.92 dBm (ff_cold, 1.08 V) | -5.19 dBm (ss, bcs, -40 C, 1.08 V) | extracted | met |
| cg_tt_target, the gain at tt, 1.2 V | >= 12.5 dB | 12.84 dB | - | - | extracted | met |
| power_target, at 1.2 V, 27 C | <= 10 mW | 9.71 mW | - | - | extracted | met |
| p1db_agreement, the model's P1dB less the transistors' (DR-19) | +-1 dB | -0.10 dB | 0.78 dB (ss_hot p1db_sweep=1) | - | model against extracted | met |

**Worst at the crossings**: make crossings of 2026-12-25 13:23 UTC, 2.5 min, commit d885b91, work tree clean (`make crossings`, doc/results/crossings.csv; outside CI, not a
sign-off). The crossings pair slow MOS with bcs passives and fast MOS with wcs passives (rppd and MIM), each at
-40 and 105 C and at 1.08 and 1.32 V: eight corners that the five above never reach (design review DR-21). They run
mix, iip3 and headroom on the whole mixer with all four leaves extracted, headroom also with the 8 mismatch seeds at
every crossing (the mismatch rows' column gives the worst seed), the drawn core's and the drawn LO buffer's own
benches, and the block checks; '-' stands where they do not run the row's bench, or where the row is held at one
corner.

**How the figures are measured** (`measure/measure.py`). Each tone's amplitude is 2 |Y[k]| / N from an FFT over
whole periods of every tone involved, and a window that is not whole periods, an uneven step or a tone that does
not stand above the spectrum's floor stops the measurement. Conversion gain is the differential IF amplitude at
100 MHz over the RF amplitude at G at 1 GHz. IIP3 is P_in + (P_fund - P_IM3) / 2 from the tones at 100 and 110 MHz
and the products at 90 and 120 MHz, and the worse side is taken. The noise estimate is NF_SSB = 10 log10[(pi^2/4)
F_rf + (N_if + s_x N_x) / (CG^2 S_rs,G)], with F_rf from the RF-side devices at 1 GHz, N_if and N_x the IF-side
and switching devices' noise at 100 MHz, s_x the share of the LO period with both switches on and S_rs,G the
source's noise at G.

**Figure of merit** CG + IIP3 - NF - 10 log10(P / 1 mW), each term at the same point (mix, iip3, nf, extracted
core): -9.0 / -9.1 dB at tt, 1.08 / 1.32 V (12.58 dB, -4.01 dBm, 8.28 dB, 8.43 mW at 1.08 V); least -11.7 dB at ff_hot, 1.08 V
(10.34 dB, -3.47 dBm, 9.15 dB, 8.84 mW).

## Headroom at 1.08 V and -40 C (ss_cold)

From mix (RF -30 dBm), iip3 (two tones) and headroom (the figures inside the core's devices), all on the
extracted blocks, the run above:

| item | figure |
|---|---|
| load drop (VDD less the IF node's mean) | 0.315 V (IF node's mean 0.765 V) |
| swing on the IF node, peak about its mean, one tone | 0.161 V, of which the LO fundamental 0.082 V a side |
| the same, two tones | 0.240 V |
| IF node's trough, one tone / two tones | 0.605 V / 0.522 V |
| TAIL in the on-state | 0.381 V |
| switch V_DS at the trough (trough less TAIL on) | 0.223 V; V_DS - V_ov 0.152 V (headroom bench) |
| TAIL at the LO crossing | 0.227 V |
| M_GM's V_dsat, and its V_DS - V_dsat at the crossing | 0.152 V, 0.075 V (I_D 3.03 mA) |
| follower sink's V_DS - V_dsat, one tone / two tones | 0.160 V / 0.095 V |

TAIL at the LO crossing (mix, least over the window) at both supply ends, and how far it moves with the
supply: the switch replica holds it to M_GM's V_dsat plus its margin at every corner (design notes R1, R2).

| corner | 1.08 V | 1.32 V | moves (mV) |
|---|---|---|---|
| tt | 0.255 | 0.280 | 24 |
| ss_cold | 0.227 | 0.249 | 22 |
| ss_hot | 0.282 | 0.311 | 30 |
| ff_cold | 0.234 | 0.254 | 21 |
| ff_hot | 0.293 | 0.320 | 26 |

## LO and other tones at the IF output (DR-16)

The 900 MHz LO at the IF output, differential: 149 mV peak at tt, 134 to
162 mV over the corners and supply ends; on the core's IF node 89 mV a side at tt
(82 to 98 mV). At tt with RF -30 dBm the IF tone is 69.6 mV, the RF
feedthrough 0.00 mV and the 1.8 GHz (2 LO) tone 0.05 mV at the output (mix, extracted
core). The IF node's single-pole equivalent is 229 MHz at tt 1.08 V (H_IF -0.76 dB; nf bench,
extracted); the bleeder makes 11 % of F_rf there. A following stage should filter 900 MHz.

## Power by block

At tt, 1.2 V, 27 C, LO at rest (model bench's operating point, extracted); with the LO running,
the whole mixer draws 9.71 mW (mix, the power row).

| block | current (mA) | power at 1.2 V (mW) |
|---|---|---|
| core (M_GM's current, from VDD through the loads and the bleeder) | 2.93 | 3.52 |
| LO buffer and switch replica | 1.86 | 2.23 |
| two IF followers | 2.76 | 3.31 |
| bias, with the 100 uA reference | 0.21 | 0.26 |
| total | 7.76 | 9.32 |

## The model against the transistors

The model (`model/mixer.py`) reduces a handful of block simulations at one corner to the mixer's figures.
`model/bench.py` runs those simulations on the netlists that signoff gives (all four leaves extracted), writes
the parameters to params.csv with the run each came from, and the three tables below beside them.

| input | what it holds | from which run |
|---|---|---|
| params.csv | one value per parameter, with its unit in the name (_ms, _ohm, _v, _ff) | every run |
| transfer.csv | M_GM's drain current against a DC offset on G, at the balanced hold | hold |
| switch.csv | the LO fundamental of the switches' differential current against IFP_C, over its value at the IF node's mean | clip |
| follower.csv | the followers' gain against the IF amplitude a side, over its small-signal value | follower |

**Gain.** The differential IF current per volt at G is gc = (2/pi) g_m,rf eta_sw eta_tail. Here g_m,rf is
M_GM's transconductance at 1 GHz from a -40 dBm tone with the LO running and TAIL and the loads real, and eta_sw
is the commutation's loss at the LO crossings from a DC step on G with the IF nodes held. The RF current divides
at TAIL between the switches' sources (g_s) and TAIL's capacitance, and the off switch's C_ds passes some of it to
the other IF node, so eta_tail = |g_s - j w C_ds| / |g_s + j w (C_tail + C_ds)| at w = 2 pi f_RF. The gain at the
output is then CG = gc |Z_diff(f_IF)| / 2 . a_out, which we print as the product (2/pi) g_m,rf R_L . eta_sw .
eta_tail . H_IF . Z_dc . a_out, with H_IF = Z_diff(f_IF) / Z_diff(DC) and Z_dc = Z_diff(DC) / (2 R_L) (1 for
pure resistors).

**Noise.** The model's estimate takes ideal switches, NF = (pi^2/4) [1 + gamma / (g_m R_s) + 2 / (g_m^2 R_s
R_L)] ('Introduction to RF simulation of a downconversion mixer', J.M. Dutertre, 2007, annex on noise folding,
in translation), with gamma from .noise on one finger of M_GM at the hold's bias.

**Third order.** The transfer is fitted as id(v) = sum c_k v^k (k up to 5) over |v| <= 50 mV. With g1 = c_1 and
g3 = c_3 the IIP3 amplitude at G is sqrt((4/3) |g1/g3|), the open-circuit source voltage that amplitude over
vg_over_voc (G's share of the source's open-circuit voltage), and the power V_oc^2 / (8 R_s). It counts the
transconductor alone.

**Offset and leakage.** With the followers AC-coupled only the follower pair and their sinks set the offset:
sigma a side = sqrt(sigma_sf^2 + (g_m,sk / g_m,sf)^2 sigma_sk^2) with Pelgrom's A_VT / sqrt(W L), and the
differential sigma is sqrt(2) times that. The LO at the RF port is leak0 + kvt (dV_T,P - dV_T,N), the switches'
V_T difference drawn from the same law, into 50 ohm.

**Large signal.** For each available power from -30 to -10 dBm in 0.5 dB steps (on to -4 dBm where the gain has
not fallen 1 dB), the gate swings A = vg_over_voc . 2 sqrt(2 R_s P). The switches carry what M_GM draws less the
bleeder's current, i_sw(v) = max(id(v) - I_bl, 0), so they run dry at id = I_bl. Its fundamental I1 and mean
rise dI0 over the RF period give:
- the IF amplitude a side before clipping, a_lin = gc I1 / g_m . |Z_diff(f_IF)| / 4;
- the IF node's mean, pulled down by the rectified current, V_m = V_IFC - R_L dI0 / 2;
- the ripple on each IF node from M_GM's RF current, v_rf = z_rf I1, with z_rf the IF node's voltage at f_RF and
  at f_RF + f_LO (added) per ampere of that current, from the rf run;
- the switch's clipping k(a) = (2/pi) int_0^pi c(V_m - v_lo - v_rf - a cos t) cos^2 t dt, with c from
  switch.csv and the LO and RF ripples taken at their peaks together (a worst case), solved as a = a_lin k(a);
- the output 2 a . a_out . r(a + v_rf), with r from follower.csv read at the IF amplitude plus the RF ripple
  that the followers carry with it.
P1dB is the power where this gain has fallen 1 dB below its value at -30 dBm, linear between points. No table is
extrapolated, and a parameter file or table that the model cannot use stops it with an error naming the file.

**Against the transistors.** cg_circuit and the transistors' P1dB are the whole mixer's transients in the same
bench run (mix's circuit, -30 to -5 dBm); cg_error is the model's gain less the circuit's. Factors in dB:
(2/pi) g_m,rf R_L / eta_sw / eta_tail / H_IF / a_out.

| corner | model CG (dB) | circuit CG (dB) | cg_error (dB) | factors (dB) | model P1dB (dBm) | transistors' P1dB (dBm) | P1dB, model less transistors (dB) | model IIP3, transconductor alone (dBm) | model NF, ideal switches (dB, estimate) |
|---|---|---|---|---|---|---|---|---|---|
| tt (1.2 V) | 12.81 | 12.86 | -0.05 | 15.78 / +0.05 / -0.01 / -1.71 / -1.31 | -13.9 | -13.8 | -0.10 | 1.1 | 6.1 |
| ss_cold (1.08 V) | 14.37 | 14.41 | -0.04 | 17.37 / +0.12 / -0.00 / -1.94 / -1.18 | -15.8 | -15.9 | +0.12 | 0.3 | 5.9 |
| ss_hot (1.08 V) | 11.37 | 11.35 | +0.02 | 15.03 / +0.01 / -0.01 / -2.15 / -1.50 | -14.1 | -14.9 | +0.78 | -0.1 | 6.5 |
| ff_cold (1.32 V) | 13.75 | 13.84 | -0.09 | 16.20 / +0.09 / -0.01 / -1.36 / -1.17 | -14.1 | -13.9 | -0.28 | 3.5 | 5.8 |
| ff_hot (1.32 V) | 10.88 | 10.92 | -0.04 | 13.90 / -0.04 / -0.02 / -1.49 / -1.47 | -12.4 | -12.4 | -0.03 | 2.3 | 6.4 |

At tt: g_m at 1 GHz 32.1 mS (the DC step's mean with the LO on 33.0 mS), eta_sw 1.006, TAIL's g_s 27.1 mS,
C_tail 174 fF, the off switch's C_ds 18 fF, the bleeder's 1.19 mA, R_L 301 ohm, |Z_diff| at 100 MHz
495 ohm, a_out 0.860, M_GM's gamma 0.86; the bench's output names the run each parameter came from. The model's IIP3 counts the transconductor only and its noise figure
ideal switches (the architecture's formula): both are far from the circuit's (the switches' triode at
the trough limits IIP3, the switches and the LO chain add noise), and neither gates anything.

Mismatch at tt: offset 3 sigma 2.84 mV from Pelgrom (A_VT from the kit's mismatch library),
2.88 mV over 1,000 draws of the model, against a mean -+ 3 sigma of -3.29 to +2.93 mV
over the 30 transistor seeds; LO leakage worst of the first 30 draws -72.9 dBm, 99.9th percentile of 1,000
-71.5 dBm, against -70.13 dBm over the transistor seeds.

**P1dB.** The model's sweep (-30 to -10 dBm, on to -4 dBm where -10 dBm does not reach it) against the
transistors' (mix's circuit in the model bench at -30, -16, -14, -12, -10, -5 dBm, linear between points) is in the table above.
The model reads the RF current's ripple on the IF nodes with the LO's at the switch's trough (design notes M8),
and the row p1db_agreement holds it within 1 dB of the transistors at every corner.

## The drawn blocks

Each leaf is drawn by one short Magic script from the kit's generators (`layout/CELL.tcl`, `make layout`) and
signed off as its own configuration (signoff/CELL.toml, kind analog: the kit's KLayout DRC deck, LVS, the
extraction, and one row on the block alone, driven and loaded as in the whole mixer, at every corner and both
supply ends). The four together: **47564 um^2** (the sum of their bounding boxes; no top level is drawn).

| block | area (um^2) | wiring (fF) | DRC | LVS | its own row | worst (where) | status | verdict |
|---|---|---|---|---|---|---|---|---|
| bmx_core | 9322 | 299 | pass | pass | core_cg: the core's gain at IFP_C, IFN_C, >= 8 | 12.14 dB (ff_hot, 1.08 V) | met | PASS |
| bmx_lobuf | 22771 | 418 | pass | open, pending (bmx_lobuf:lvs, tool) | lobuf_gm_headroom: M_GM's V_DS - V_dsat at the LO crossing, >= 0.05 | 0.099 V (ss_hot, 1.08 V) | met | OPEN |
| bmx_sf | 6076 | 142 | pass | open, pending (bmx_sf:lvs, tool) | sf_h_ac: the input coupling's H_AC at 100 MHz, >= -0.6 | -0.413 dB (ff_hot, 1.08 V) | met | OPEN |
| bmx_bias | 9396 | 127 | pass | open, pending (bmx_bias:lvs, tool) | bias_current: the bias's current with IREF, <= 0.25 | 0.224 mA (ff_hot, 1.32 V) | met | OPEN |

LVS of the three blocks with an isolated p-well (isolbox) stands in signoff/pending as a 'tool:' item. Signoff
refuses the schematic's isolbox before comparing, while the project's extraction is matched device by device by
nets, W and L, and signoff's netgen comparison of it with the schematic matches (design notes T1).

The benches simulate each drawn block from the project's own extraction (`layout/extract.tcl`,
`layout/fingers.py`). Magic's merged extraction gives a MOS's parallel fingers as one line with M = k, which
fingers.py writes as one multi-finger device (w = k w, ng = k), so that the kit draws mismatch once per device, as
on the schematic, and computes the junction areas from W and ng. Each extracted device is matched to the
schematic device on the same nets and written under its schematic name, inside a wrapper for each schematic
instance, so that a probe such as xcore.xgm.xm_gm reaches the same device on both. A schematic device without a
unique match, or a drawn W or L more than 1 % off, stops `make layout`. The isolated p-wells, which Magic does
not extract, are carried over from the schematic. Wiring capacitors to floating pieces and of 0 fF are left out
and counted in the netlist's header. For the core, `make layout` also prints the wiring capacitance from TAIL to
each IF node (`layout/coupling.py`).

![bmx_core layout](bmx_core_layout.png)
![bmx_lobuf layout](bmx_lobuf_layout.png)
![bmx_sf layout](bmx_sf_layout.png)
![bmx_bias layout](bmx_bias_layout.png)

The layouts as drawn: bmx_core, bmx_lobuf, bmx_sf, bmx_bias (`layout/render.py` from the GDS that `make layout`
writes).

## Planted faults and what caught them

- `load_length_slip`: caught by spec:cg_typical: -14.0653 dB (at least 10) at tt
- `coupling_cap_slip`: caught by spec:cg_model: -1.93494 dB (at least 8) at ff_hot; 5 values from -1.9349 to 3.3788, 5 outside
- `core_drain_via_slip`: caught by lvs:bmx_core: sg13_lv_nmos: 15 in the layout, 3 in the schematic (parallel ones as one); 23 nets in the layout, 11 in the schematic; in the layout, port VSS also has 12 sg13_lv_nmos body (and more; the run's report.json holds the whole)

## Plots

Gain against RF power (model lines, transistor points; `doc/plots.py`) comes from `make sweeps` on commit a49396a,
an earlier design (only the core drawn, R_L 6 % lower, the old bias and LO input), and was not rerun on this one.
The transistors' P1dB of this design is in the model table above.
![gain against RF power](gain_vs_rf.png)

Gain and noise estimate over the corners and supply ends (`doc/plots.py`, doc/results/corners.csv):
![corners](corners.png)

The long sweeps (`make sweeps`, `doc/results/plot_sweeps.py`) are captioned with their CSV and the commit of their
run, a49396a, the same earlier design; they were not rerun on this one.

![gain against IF frequency](sweep_if_freq.png)
![gain against LO power](sweep_lo_power.png)
![IIP3 against LO power](sweep_iip3_lo.png)
![two-tone output spectrum](sweep_tones.png)
