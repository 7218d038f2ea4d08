# BOUMIX review table

The design review of the architecture (DR-1 to DR-10, 'BOUMIX design review of the architecture')
against what was run. Every figure is from the schematic (no block drawn yet) in the first-cut CI run
`signoff run signoff/boumix.toml` (2026-12-24) unless another run is named; 'block check' runs are
`signoff sim signoff/boumix.toml lobuf_check|bias_sf_check --corner tt`.

| finding | what closes it | state at tt | open |
|---|---|---|---|
| DR-1 noise method | bench nf: balanced point, F_rf by device at 1 GHz on IFP_C, N_if and N_x at 100 MHz differential, s_x and CG from its own transient; prints F_rf, N_if, s_x, N_x, NF at every corner; method checked by hand for the transconductor alone (design notes) | closed: NF 8.67 dB estimate, F_rf 2.40 dB, N_if 5.77e-18 V^2/Hz, s_x 0.111, N_x 1.86e-16 V^2/Hz; R_B's share 0.0394 against 0.040 by hand | - |
| DR-2 LO chain noise | LO buffer loads 250 ohm (bmx_lobuf R_LP, R_LN); nf prints share_lo_chain | closed against the 12 dB budget: NF 8.67 dB, the LO chain 30 % of the noise factor (34 % at ff_hot) | the crossing share misses its 15 % budget in the block check (0.169 at tt) |
| DR-3 IF-node common mode and swing | C_F per side to VDD (bmx_load); mix and iip3 print the peak swing on IFP_C | open: 0.20 V peak (mix) and 0.26 V (iip3, two tones) against 0.10 V | re-split of 1.08 V with the swing as LO feedthrough plus both tones (second review, case 2); rows headroom_switch, headroom_gm pending |
| DR-4 TAIL at the LO crossing | gate drive 0.227 V per side (block check); mix prints tail_min and M_GM's V_DS - V_dsat | met at tt: TAIL 0.230 V, margin 0.052 V (after the TAIL target was raised to 0.225 V, design notes) | missed at ss_cold (-0.001 V) and ss_hot (-0.035 V): row headroom_gm pending |
| DR-5 switch V_DS over temperature | gates AC-coupled, biased from the switch replica (bmx_lobuf V_GB); mix prints the switch's V_DS - V_ov at the IF trough | met at tt: 0.057 V | ss_cold 0.040 V, ss_hot 0.012 V: row headroom_switch pending |
| DR-6 gain at every corner, extraction allowance | targets 12 dB at tt and 9.5 dB at every corner on the schematic; follower in an isolated p-well; wire-load estimates on TAIL, G, LOGP/N, IFP_C/IFN_C | cg_typical 11.84 dB (0.16 dB under the 12 dB target, above the 10 dB row); cg_corners worst 9.85 dB (ss_hot), 9.98 dB at ff_hot | extraction: the core is not drawn (pending core-layout) |
| DR-7 model on signoff's netlists | the model bench | not built | pending model, model_agreement |
| DR-8 mirror V_DS error | M_GM and its diode at L = 0.26 um, 65 fingers against 2 (30:1 plus the V_DS correction); mix prints I_D | met at tt: 2.98 mA | 2.68 mA (ss_cold) to 3.31 mA (ff_hot), outside +-5 % |
| DR-9 follower coupling | C_AC 6.1 pF against the 0.19 pF follower input, R_AC 30 kohm across R_L; mix prints the gain at IFP_C and at IFP | 13.24 dB at IFP_C, 11.84 dB at IFP: 1.40 dB for A_sf and H_AC together (budget 1.4 dB); block check H_AC -0.33 dB (budget -0.6), A_sf -1.04 dB (budget -0.8) | A_sf (the sink's r_o); the IF node's single-pole equivalent, every capacitance counted (nf prints it), is 251 MHz with H_IF -0.64 dB at tt: H_IF within its -0.8 dB, the pole 6 MHz above the 225 to 245 MHz range; 220 MHz and -0.82 dB at ss_cold and ss_hot, 286 MHz at ff_hot |
| DR-10 P1dB through a large-signal transfer | the model's sweep against transistor transients at three levels | not built | pending model, p1db-sweep |

## DR-11 to DR-16 (the review of the first cut)

The rows above stand as the first cut left them. The findings DR-11 to DR-16 of the design review's
second round, against the CI run at the end of issue 6 (2026-12-25, commit 904e570's sources, `bash .ci/run` on a clean clone: `signoff run
signoff/boumix.toml` with the drawn core extracted, and the same benches with `--schematic`), except
where another run is named. Device-internal figures (M_GM's and the switches' margins, I_D) come from
the headroom bench, which keeps the core's schematic; gains, IIP3, leakage and offset from the
extracted core.

| finding | what closes it | figures | open |
|---|---|---|---|
| DR-11 TAIL target followed VDD | switch replica fed from VBN (M_RS, PMOS mirror, M_R), its source held by a weak-inversion follower of VBN (bmx_lobuf); rows headroom_gm and headroom_switch at both supply ends (design notes, item 17) | M_GM's V_DS - V_dsat at 1.08 V: 0.054 V (ss_cold) to 0.097 V (ff_hot), at 1.32 V 0.126 V or more: headroom_gm met at every corner and supply end; TAIL at the crossing 0.205 to 0.309 V at 1.08 V | headroom_switch missed at 1.08 V (-0.042 V at ss_hot) after three attempts, pending with its best figure (items 18, 22) |
| DR-12 lowest gain at ff_hot, 1.08 V | the lock's supply sweep; design target 9.5 dB on the schematic (project row cg_design_target); switches 240 um (+0.35 dB) | cg at ff_hot 1.08 V 9.15 dB on the core's schematic, 9.20 dB extracted; cg_corners (8 dB) met everywhere, least 9.20 dB | cg_design_target (9.5 dB) and iip3_design_target (-6 dBm) missed at hot 1.08 V, pending (items 19, 20, 22) |
| DR-13 follower sink at ss_cold | VSFB from a follower-on-sink replica hung from VDD (bmx_bias M_SFR, M_SKR, R_T), sink 25 fingers (item 21); rows headroom_sink and headroom_sink_two_tone | sink V_DS - V_dsat at ss_cold 1.08 V: 0.164 V (one tone, mix), 0.109 V (two tones, iip3); both rows met at every corner and supply end | - |
| DR-14 cold start | `.nodeset v(iref)=0.5` in benches/fixture.inc | no run.log of the CI run (every bench, corner and seed) holds 'singular matrix'; every -40 C run (16 of 71) still starts the operating point with ngspice's dynamic gmin stepping, which completes | the gmin stepping at -40 C: the nodeset on IREF alone does not remove it; not examined further |
| DR-15 M_GM's r_o, offset step, nf's bias | lo_only reads the offset after the followers' coupling has settled and prints its drift (row offset_settled); nf prints id_op_ma and id_avg_ma and its comments state its bias | drift within -0.050 to -0.009 mV over the 30 seeds (limit 0.5 mV); if_offset 3 sigma 3.64 mV; nf at tt 1.08 V: I_D 2.82 mA at its DC point against 3.04 mA running average | M_GM's length stays 0.26 um (the mirror's length, DR-8); a length traded against the switches' 1/g_m was not tried |
| DR-16 LO fundamental on the IF nodes | C_X across IFP_C and IFN_C beside smaller per-side C_F (bmx_load); mix prints the 900 MHz tone at IFP_C (ifc_lo_mv) and at the output | 900 MHz at IFP_C 97 to 133 mV a side, at the output 166 to 223 mV differential (mix, extracted core, every corner and supply end); IF pole 206 to 253 MHz (nf) | counted in the headroom split (items 18, 22), where it is what holds headroom_switch short; the datasheet (issue 7) states the LO level at the IF output |

## DR-7 and DR-10 (issue 7: the model)

Against the CI run at the end of issue 7 (README, Results) and `make sweeps` of the same sources
(doc/results/, each CSV naming its run). The drawn core is simulated from the project's extraction
(Magic, fingers merged into multi-finger devices; design notes M4, M5).

| finding | what closes it | figures | open |
|---|---|---|---|
| DR-7 model on signoff's netlists | command bench `model` (model/bench.py) lists bmx_core, bmx_bias, bmx_lobuf and bmx_sf in `cell` and simulates them through $SIGNOFF_HEADER and $SIGNOFF_NETLIST at each corner and supply end: g_m and the transfer at the balanced hold, the commutation with the IF nodes held, the IF nodes' impedance with the switches commutating, a_out, the clipping table, M_GM's gamma; it runs the whole mixer's transient in the same run and prints cg_error_db; no figure comes from another bench | cg_error_db -0.25 to +0.06 dB over the 5 corners and 10 supply points (locked row model_agreement and project row model_agreement_supply met; least -0.25 dB at ff_cold) | the model misses the switches' drain-source strap coupling (design notes M4), which is most of its 0.1 to 0.25 dB shortfall |
| DR-10 P1dB through a large-signal transfer | the model's sweep goes through the transconductor's transfer I_D(v) simulated at the corner (describing function: compression and rectified I_D) and a clipping table of the switches against the IF node (16 LO phases), not a cubic; transistor transients at -30, -20, -15 and -10 dBm at all five corners (make sweeps, doc/results/rf_power.csv) | model P1dB -13.9 dBm (ss_cold) to -9.6 dBm (ff_hot); transistors about -17 dBm at ss_cold and -15 dBm at tt, where the model gives -13.9 and -11.7 dBm | the model is about 3 dB optimistic (design notes M3, two attempts recorded); the stretch row reads the model and is met, the datasheet gives the transistor points beside it |

The second review's case 1 (doc/design_review.rst) calls cg_error_db an absolute difference; the
lock bounds it at -1 to +1 dB and the bench prints it signed (model minus circuit), so an error of
either sign is caught, as tests/test_mixer.py checks.
