BOUMIX design review: findings and what covers them
===================================================

Each finding of the design reviews ('BOUMIX design review of the architecture', DR-1 to DR-32), of the
project's own second review of the plan (P-1, P-2) and of the switch replica's start-up (P-3), with its failing
case, its severity, the fix or the reason for none, and the test or run that covers it. "CI run" is ``bash
.ci/run`` on a clean clone of commit 1937438 (2026-12-25, 761 s, exit 0, all four leaves drawn and extracted),
whose figures the README and the datasheet give. "Crossings run" is ``make crossings`` on commit d885b91 (120
runs, all ok, with 8 seeds for headroom at every crossing). Severity: *high* would miss a locked row or void a
figure, *medium* costs margin or a design target, *low* is a document or method fault.

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 34 24

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-1
     - .noise cannot hold one switch on; NF 0/0 at the balanced point
     - high
     - balanced point; F_rf by device at 1 GHz on one IF node, N_if and s_x-weighted N_x at 100 MHz, CG from the bench's own transient
     - nf at every corner and supply end (CI run, rows nf_ssb, nf_stretch); hand check in the design notes
   * - DR-2
     - LO buffer loads of 500 ohm put NF at 12 to 13 dB
     - medium
     - buffer loads 250 ohm; the LO chain counted in N_x
     - nf prints share_lo_chain (CI run)
   * - DR-3
     - RF feedthrough and two tones swing the IF node 0.17 V, triode at ss_cold
     - medium
     - C_F per side to VDD; the swing counted in the headroom split; the bleeder lowers the drop under it
     - mix and iip3 print ifc_swing; rows headroom_switch and headroom_switch_mismatch (CI run)
   * - DR-4
     - TAIL falls to 0 to 0.05 V at every LO crossing
     - high
     - 0.2 to 0.3 V of LO per side; TAIL budgeted at the crossing
     - mix prints tail_min; rows headroom_gm, headroom_gm_mismatch (CI run)
   * - DR-5
     - switch V_DS falls 0.1 V from -40 to 105 C with a fixed gate level
     - high
     - switch gates AC-coupled and biased from a switch replica
     - row headroom_switch at every corner and supply end (CI run)
   * - DR-6
     - 7.7 dB at ff_hot after 1.5 dB of extraction loss
     - high
     - schematic targets; follower in an isolated p-well; the core drawn and extracted
     - rows cg_corners (extracted), cg_design_target (schematic, mix_sch); the README's extraction-cost table
   * - DR-7
     - model parameters from schematic leaves cannot agree with the extracted core
     - medium
     - the model bench simulates the netlists that signoff gives, the drawn core extracted
     - rows model_agreement, model_agreement_supply (CI run)
   * - DR-8
     - M_GM's mirror 10 to 20 % low from its V_DS
     - medium
     - L = 0.26 um for M_GM and its diode, 65 fingers against 2
     - headroom prints id_ma at every corner (CI run); I_D still runs about +-7 % over the corners
   * - DR-9
     - the follower's coupling costs 0.6 to 0.9 dB
     - low
     - H_AC budget -0.6 dB; IF pole counted with every capacitance
     - mix prints cg_ifc_db beside cg_db; nf prints h_if_db, if_pole_mhz (CI run)
   * - DR-10
     - a cubic model misplaces P1dB
     - medium
     - the model's sweep goes through a simulated large-signal transfer and clipping table
     - model bench (row p1db_stretch, stretch); the model's P1dB against the transistors' is still about 3 dB high (design notes M3), left open
   * - DR-11
     - the replica's TAIL target followed VDD (0.18 to 0.28 V at tt)
     - high
     - replica fed from VBN; its follower's share then held by DR-17's fix
     - rows headroom_gm at both supply ends; mix prints tail_min at both ends (CI run)
   * - DR-12
     - 8.94 dB at ff_hot, 1.08 V, a corner never run
     - high
     - the lock's supply sweep; design targets 9.5 dB (schematic) and -6 dBm
     - rows cg_corners, cg_design_target, iip3_design_target (CI run)
   * - DR-13
     - the follower sink had 0.021 V at ss_cold with two tones
     - medium
     - VSFB from a follower-on-sink replica hung from VDD
     - rows headroom_sink, headroom_sink_two_tone (CI run)
   * - DR-14
     - IREF and VBG float at the first Newton step at -40 C
     - low
     - ``.nodeset v(iref)=0.5`` in the fixture; nodesets on VBN and VBG beside it in the whole mixer's benches and the model bench once the LO buffer and bias were extracted (design notes N1)
     - CI run: no log of boumix's spec holds 'singular matrix'; all 36 of its -40 C deck runs (and 62 others) still start their operating point with gmin stepping, which completes; not examined further
   * - DR-15
     - M_GM's r_o carries the LO's TAIL step into the offset; nf's bias is not the running average
     - medium
     - offset read after settling; nf prints its DC-point and running I_D
     - row offset_settled (30 seeds); nf prints id_op_ma, id_avg_ma (CI run)
   * - DR-16
     - the IF node's LO fundamental is differential, 0.14 V a side
     - medium
     - C_X across the IF nodes; counted in the split
     - mix prints ifc_lo_mv and the 900 MHz tone at the output (CI run)
   * - DR-17
     - the replica's follower carried 0.03 to 5.9 uA, so TAIL moved 72 to 111 mV with VDD
     - high
     - M_RS cascoded by a copy of M_R, M_S2 1.5 x M_RS (design notes R1)
     - rows replica_share (every corner, both supply ends) and replica_share_mismatch (8 seeds); TAIL's spread in the design notes (CI run)
   * - DR-18
     - seeds took the switch to -0.071 V and M_GM to 0.048 V at ss_hot 1.08 V
     - high
     - the bleeder (k = 0.31, 0.37 since DR-29) lowers the load drop; the replica's level re-centred (design notes R2, B3)
     - rows headroom_switch_mismatch, headroom_gm_mismatch (8 seeds at ss_cold and ss_hot, 1.08 V, CI run)
   * - DR-19
     - the model's g_m is a DC figure; its agreement comes from cancelling errors
     - medium
     - g_m from a -40 dBm tone at 1 GHz with TAIL and the loads real; TAIL's capacitance and the off switch's C_ds from block runs at 1 GHz with the IF nodes held (design notes M6); the switches' current clipped at (1 - k) I_D; the model bench sweeps mix's circuit from -30 to -5 dBm and prints the transistors' P1dB beside the model's; three attempts at the large signal recorded (M7)
     - model_agreement, model_agreement_supply and cg_model met (CI run); p1db_agreement (+-1 dB at every corner) missed, pending with its best figure
   * - DR-20
     - the offset was read before the coupling settled, with ideal switches in the bench
     - medium
     - lo_only starts from the operating point with no switch and reads five coupling time constants on
     - rows if_offset, lo_leakage, offset_settled (30 seeds, CI run)
   * - DR-21
     - slow MOS with bcs passives at 105 C, 1.08 V gave 8.96 dB, never run
     - medium
     - ``make crossings``: mix, iip3 and the block checks at the eight crossings
     - doc/results/crossings.csv (its run named in the file); the datasheet's crossings column
   * - DR-22
     - set-up installed into the system Python
     - low
     - ``make venv`` (a venv under build/), used by .ci/run and the Makefile
     - CI run on a clean clone with an empty HOME
   * - DR-23
     - headroom and nf never saw the extraction; inter-block wires carried no load
     - medium
     - layout/fingers.py names the extracted devices by their schematic names (matched by nets, W and L); all four leaves drawn and extracted, each block's wiring up to its ports from its extraction; cparasitic on the top level's wires LOGP/LOGN, IFP_C/IFN_C, VBG in bmx_top, which no drawn level holds
     - every bench, headroom and nf included, runs on the four extracted leaves (CI run); tests/test_fingers.py
   * - DR-24
     - documents spoke of work items rather than the project, lacked sources, misstated
     - low
     - reworded; this table; the README and datasheet state there is no feedback amplifier
     - read of the documents at the landing
   * - DR-25
     - a bleeder takes current the switches need for the RF peaks
     - high
     - k = 0.31 with (1 - k) I_D 30 % above the two-tone peak at ss_cold; no R_B change needed; k 0.37 since DR-29, still above it (design notes H2)
     - iip3 at every corner (row iip3_design_target); transistor P1dB at ss_cold 1.08 V about -15 dBm (design notes B1)
   * - DR-26
     - M_R copied a switch carrying I_D/2
     - medium
     - M_R and its cascode at the switch's density with (1 - k) I_D / 2
     - mix prints tail_min against headroom's vrt (CI run)
   * - DR-27
     - a 20 % share through the old M_F lowers VRT and starves M_S2
     - medium
     - M_F dense in its own p-well, bulk at source, with R_X setting the level (design notes R2)
     - rows replica_share_mismatch and headroom_gm_mismatch together (CI run)
   * - DR-28
     - the bleeder's noise was not in F_rf
     - medium
     - M_BL in F_rf's device list, 0.11 of F_rf at tt; its gate filtered by R_BP, C_BP
     - nf prints f_bleeder and share_bleeder_of_f_rf (CI run)
   * - DR-29
     - headroom with 8 seeds at the fast, wcs, 105 C, 1.08 V crossing: the switch's V_DS - V_ov 3.2 mV at seed 8, four seeds under 50 mV (I_D spread 3.6 %, the fixed bleeder passing it to the switches)
     - high
     - the IREF diode a 9-finger series stack at M_GM's length (4.5 times the area), the bleeder's reference a 12-finger copy of M_GM on VBG (k 0.37), M_GM 67 fingers; R_L 3 % up after DR-30's fix (design notes H1 to H3)
     - rows headroom_switch_mismatch and headroom_gm_mismatch at ss_cold, ss_hot and ff_hot, 1.08 V (CI run); make crossings with 8 seeds at every crossing (crossings run)
   * - DR-30
     - the extracted core holds 83 fF from TAIL to each IF node; iip3 at ff_cold, 1.08 V -4.94 dBm extracted against -3.97 on schematics
     - medium
     - the coupling sat in the switches' full-height contact strips: the quad is contacted on the middle 40 % of each finger, TAIL and the drains leave from opposite ends (17.5 and 18.0 fF); the follower's output strips likewise (design notes C1 to C3, F1)
     - make layout prints both capacitances; iip3 at ff_cold, 1.08 V extracted and on schematics (figures in the README)
   * - DR-31
     - the LO input's 7.35 pF in series with its termination: a mismatched port and most of the buffer's 40,339 um2
     - medium
     - 50 ohm rppd to VSS, 4 pF to the pair's gate (2, 3 and 4 pF weighed by runs), 18.75 kohm bias; the gate swing held under the old one; |S11| 0.26 to 0.03, 22,771 um2 (design notes I1 to I5)
     - lobuf_block at every corner (row lobuf_gm_headroom, CI run) and every crossing (amp_logp and cross_share, crossings run)
   * - DR-32
     - documents named runs that did not do what they said: the crossings' leaves and seeds, the switch margin's cause, a diary in the README
     - low
     - the crossings' CSV names the leaves each run simulated and the seed of each row; the README's results are one table from one CI run; long file openings moved to the datasheet
     - doc/results/crossings.csv (leaves and seed columns); README
   * - P-1
     - the model-agreement row read as a maximum would pass a model 4 dB low
     - medium
     - the lock bounds cg_error_db at -1 and +1 dB, signed model minus circuit
     - tests/test_mixer.py (errors of both signs); row model_agreement
   * - P-2
     - the IF node swings twice its budget, so headroom and gain conflict
     - medium
     - the bleeder takes k of I_D past the loads (DR-18)
     - rows headroom_switch, headroom_switch_mismatch (CI run)
   * - P-3
     - the switch replica's loop (M_RC, M_P1/M_P2, M_R) has a zero-current state and its start-up was never shown
     - medium
     - bench startup on a supply ramp from 0 V
     - row startup (CI run)
