# BOUMIX design notes

Each design failure met, with its cause and fix (or why it stays open). Figures name the run that
made them and says its source: up to the Layout section every figure comes from the schematic
(xschem leaves with estimated wire loads); from the drawn core on, each figure says whether the core
was simulated extracted or from its schematic. 'mix tt' means `signoff sim signoff/boumix.toml mix --corner tt` on the named state.

## First cut: the whole mixer on transistors

### Transconductor, switches, loads
1. **I_D 8 % low from the mirror (DR-8).** With M_GM at 60 fingers (30:1 to the bias diode, same
   L = 0.26 um and finger), a core check at tt gave I_D = 2.76 mA, not 3.0 mA: M_GM sits at TAIL
   (0.20 to 0.37 V) while its diode sits at V_GS = 0.47 V, and the current falls with V_DS even at
   twice the minimum L. Fix: 65 fingers; mix tt then prints id_ma = 2.98. Open: over the corners
   I_D runs from 2.68 mA (ss_cold) to 3.31 mA (ff_hot) (first-cut CI run), outside the +-5 % budget;
   a TAIL replica under the diode is the architecture's other way, left for the corners.
2. **bmx_load has no VSS port.** The architecture gives it VDD OUTP OUTN; an rppd body or a wire
   load tied to a VSS label inside it would float. Fix: the rppd bodies and the wire-load estimates
   return to VDD, an AC ground like VSS; once drawn they sit on the core's substrate.
3. **The IF node swings twice its budget (second review, case 2; DR-3).** mix tt prints
   ifc_swing = 0.20 V peak on IFP_C (LO fundamental feedthrough: 225 mV at 900 MHz on the
   differential output), iip3 tt 0.26 V with both tones, against the 0.10 V of the architecture's
   split. At tt the headroom holds (first-cut CI run: sw_vds_ov = 0.057 V, gm_vds_margin = 0.052 V),
   at the slow corners it does not (ss_hot: 0.012 V and -0.035 V; ss_cold: 0.040 V and -0.001 V). Open for the corners: re-split 1.08 V with the swing budgeted as
   LO feedthrough plus both tones, choosing R_L, the IF pole and gm/I_D together; the project rows
   headroom_switch and headroom_gm hold the figures at every corner meanwhile.

3a. **M_GM's margin missed its 50 mV at tt by 0.15 mV.** With the TAIL target at 0.220 V (R_TG
   2.34 kohm), the trial CI run gave gm_vds_margin = 0.0499 V at tt (PSP's V_dsat of M_GM is 0.17 V,
   more than the 0.10 to 0.12 V first assumed), and `make mix` stopped on that row. Fix: R_TG 2.40 kohm,
   target 0.225 V: 0.052 V for M_GM and 0.057 V for the switch at tt, the two margins now split
   between TAIL's 5 mV rise (first-cut CI run). Attempt 1 of the headroom rows; the slow corners stay open.

### LO buffer and switch replica (first cut by a helper, entered here)
4. **Crossing share 0.19 in the first cut** (40 um pair, 1.5 pF C_LO): the switch pair's 10-90 %
   steering window at 1.33 mA a side is +-0.21 V differential, not the +-0.1 V first assumed, against
   0.22 V a side of drive with soft edges. Fix: 100 um pair and 3 pF C_LO gave 0.169 in the block
   check at tt; closing the 15 % budget needs about 2.27 mA (tail 170 um gave 0.149), or a switch with
   a narrower window. Open. In the whole mixer the nf bench's own share (both switches above 10 % of
   I_D) is s_x = 0.111 at tt.
5. **A cross-coupled pair at the buffer output made edges worse** (share 0.20 to 0.24): the
   regeneration adds delay and hysteresis at the crossing. Fix: dropped; a plain resistively loaded pair.
6. **Tail of 120 um gave 1.34 mA, not 1.5 mA:** channel-length modulation at L = 0.26 um, V_DS 0.3 V
   against the diode's 0.47 V. Fix: tail sized at its real V_DS, 144 um for 1.87 mA (block 1.98 mA).
7. **Gate bias not settled at 30 ns:** R_GB x C_LO is 10.5 ns. Fix: the block check settles 50 ns;
   the system benches settle 60 ns.
8. **Negative supply current in the first block bench:** ngspice counts a source's current positive
   into its + node. Fix: the sign.

### Bias and followers (first cut by a helper, entered here)
9. **A_sf held near 0.89 (-1.04 dB at tt, budget 0.91):** the sink's r_o at L = 0.26 um (about
   1.5 kohm) and the follower's own are comparable to the 1 kohm load; with an ideal sink the same
   follower gives -0.79 dB. Not fixed: the follower is sized for the best A_sf x H_AC (-1.37 dB at tt,
   inside the -1.4 dB the two share); a cascoded sink (a port for its bias) or a re-split is open.
10. **Sink of 26 fingers gave 1.39 mA:** its V_DS (0.59 V) sits above the diode's 0.47 V. Fix: 24
    fingers, 1.28 mA at tt. The current still follows V_DS: 1.09 to 1.47 mA over the corners.
11. **A longer-L sink was rejected:** an L = 0.52 um copy of the L = 0.26 um diode varied 2.7 to 3.7x
    over the corners. Fix: L stays 0.26 um, matched to the diode.
12. **'singular matrix' at -40 C in the block bench:** the cold diode conducts nothing at 0 V, so
    IREF, VBN and VBG float at the first Newton step. Fix: a .nodeset on IREF in the block bench; the
    system benches converge at -40 C without one (mix ss_cold, ff_cold).

### Benches
13. **mix: power from an undefined vector.** `vdd` is a parameter, not a vector, in the control
    block: ngspice stopped. Fix: power is the average of -v(vdd)*i(vdd) over the window.
14. **nf: the per-device noise was missing.** A deck-level .save also limits what .noise keeps, so
    nf_rf.txt held no device totals and the post stopped ('no onoise_spectrum'). Fix: the analyses
    run from the control block, the three .noise analyses first with everything kept, and the
    transient's save list given after them.
15. **nf: the IF pole first read 160 MHz.** The pole was taken from R_L's noise on IFP_C at 100 MHz
    against 1 MHz, but rppd has a 1/f part that swells the 1 MHz reference; an AC injection into the
    core alone gave -0.51 dB at 100 MHz where that reading gave -1.30 dB. Fix: R_L's body thermal noise
    alone; nf tt then gives h_if_db = -0.64 dB, if_pole_mhz = 251 (first-cut CI run; single-pole equivalent).
16. **lo_only: the offset includes a start-up step.** The followers' coupling (R_AC x C_AC = 0.19 us)
    blocks the IF nodes' DC at the operating point, but the shift of those nodes when the LO starts
    reaches the output within the 80 ns run, so offset_mv holds switch and LO-buffer mismatch too, a
    larger figure than the followers' own (3 sigma 14.5 mV measured against about 3 mV by hand).
    Open: a longer settle, or a start from the LO's average state, for the corners; the figure
    as measured is the one judged.

## Corners and the supply range, then the core drawn

Runs here are schematic runs in scratch folders: 'mix 5x2' is
`signoff sim signoff/boumix.toml mix --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at vdd=1.08,1.32`
on the state named; the replica trials edited the netlisted bmx_lobuf in a scratch copy before the
schematic was changed.

17. **TAIL followed VDD (DR-11).** The first replica fed its diode from VDD through R_FD, and its drop
    R_TG was a ratio of (VDD - V_GB): over 1.08 to 1.32 V at tt, TAIL at the crossing moved 0.18 to
    0.28 V, so M_GM had 0.004 V of V_DS - V_dsat at tt 1.08 V and -0.035 V at ss_hot 1.08 V (mix 5x2,
    commit 3aa8017). Fix: the replica is fed from VBN. M_RS (4 um on VBN) sets I_R = 50 uA, a PMOS
    mirror feeds it to the switch copy M_R, and M_R's source VRT is held by a weak-inversion follower
    M_F from VBN with its sink M_S2 on VBN: VRT = VBN - V_GS,F, which follows V_ov of M_GM's density.
    Trials: (a) a triode copy of M_GM under VRT (k = I_R / I_sat = 0.8, 1.4 kohm above it) moved TAIL
    0.11 V with the supply (the triode edge multiplies the mirror's channel-length error) and spread
    0.04 V over the corners; (b) the follower with a 20 um M_F held the supply to 0.02 V on VRT but sat
    0.05 V low; (c) 240 um of M_F at 7.5 uA with 2 um PMOS mirrors: M_GM's margin at 1.08 V is 0.054
    (ss_cold) to 0.097 V (ff_hot), at 1.32 V 0.080 V or more (mix 5x2, candidate r13 in the scratch
    copy, then the schematic). TAIL still moves about 0.05 V from 1.08 to 1.32 V at tt: the switches'
    and M_GM's own V_DS dependence (DIBL at L = 0.13 um, M_GM's r_o, DR-15), which no gate replica holds.
    **Correction (DR-17).** This account does not hold. In (c) M_S2 sat at VRT, 50 mV above M_GM's V_dsat,
    while M_RS sat at the PMOS mirror's V_DS, so I(M_S2) - I_R, M_F's current, was a small difference of two
    mirror errors: 0.03 to 5.9 uA over the corners and supply, not 7.5 uA. VRT was then held by the PMOS
    mirror's error, not by M_F, TAIL moved 72 mV (ss_cold) to 111 mV (ff_cold) from 1.08 to 1.32 V, and a
    -9 % draw on M_S2 moved it 58 mV (the review's runs). Item R1 below is the repair.
18. **The switch's margin at the IF trough is short at 1.08 V (headroom_switch), attempts.** With TAIL at
    its target the conducting switch has V_DS - V_ov = V_IF,trough - TAIL - V_ov,x - A_LO (at the
    trough), and TAIL came up by 0.05 to 0.08 V at 1.08 V. Attempt 1, the replica alone with 80 um
    switches: -0.111 V at ss_hot 1.08 V, -0.055 V at tt 1.08 V (mix 5x2, scratch r4). Attempt 2, wider
    switches for a smaller V_ov at the crossing: 120 um -0.071 V, 160 um -0.039 V, 240 um +0.009 V at
    ss_hot 1.08 V with the replica of attempt 1 (scratch r5 to r7); the gain rose 0.2 to 0.35 dB (less
    crossing loss) until 240 um, where TAIL's capacitance takes 0.1 dB back. Attempt 3, the replica
    raised until M_GM's margin is met at ss_cold (item 17 c): the switch's margin is then 0.020 V (tt),
    0.041 V (ss_cold), -0.039 V (ss_hot), 0.062 V (ff_cold), -0.017 V (ff_hot) at 1.08 V and at least
    0.10 V at 1.32 V. Analysis: at ss_hot 1.08 V both margins add up to 0.026 V where 0.10 V is needed.
    The IF node's swing is 0.16 to 0.19 V peak against the split's 0.10 V: its LO fundamental is 110 mV
    per side at tt (mix tt 1.08 V, FFT of IFP_C), (4/pi) V_drop f_p / f_LO with f_p near 195 MHz. A
    lower pole does not buy headroom per dB of gain: headroom over gain goes as
    (1 + 1.27 f_p / f_LO) sqrt(1 + (f_IF / f_p)^2), flat within 3 % from 150 to 250 MHz. What is left is
    gm/Id (a wider M_GM needs the bias diode scaled with it, and every VBN mirror with that) or current
    taken past the switches; neither was tried in that round (items B1 to B3 below take the second). The row stays missed at 1.08 V and is
    listed in signoff/pending with its best figure.
19. **IIP3 at 1.08 V and 105 C falls below the -6 dBm design target** (the locked row, -10 dBm, holds):
    -6.74 dBm at ss_hot and -7.29 dBm at ff_hot with the switches 0.02 to 0.04 V into triode at the
    trough (iip3 5x2 on the schematic of item 17 c); with the TAIL target 0.02 V lower (M_S2 5.0 um)
    it is -6.00 and -6.10 dBm, but M_GM's margin at ss_cold falls to 0.036 V. M_GM's margin was kept
    (the replica's purpose, DR-11); the IIP3 target is recorded as missed at hot 1.08 V.
20. **Gain at ff_hot 1.08 V is 9.09 dB**, below the 9.5 dB design target that leaves extraction 0.5 dB
    (the locked cg_corners row, 8 dB, holds): 8.75 dB in the first cut, +0.35 dB from the wider switches.
    The same gm/Id limit as item 18 applies.

21. **The follower sink had 0.021 to 0.026 V at ss_cold, 1.08 V with two tones (DR-13).** VSFB was
    VDD less a fixed drop (R_SFB from VDD, M_SFB on VBN), so the sink's V_DS took whatever V_GS,sf left,
    and V_GS,sf is highest cold and slow. Trial (a), on the follower branch (commit d9ad02d): VSFB from a
    ground-referenced replica, V_GS of a follower copy over a fixed V_X across an rppd; the sink's V_DS
    then stopped growing with VDD, and IIP3 at 1.32 V fell (by up to 0.9 dB in that branch's iip3 runs,
    as its commit and bmx_bias's comment record): dropped. Final (b): a 1/25 copy of one follower
    (M_SFR, diode-connected, in its own isolbox with bulk at source) on a 1/25 copy of its sink (M_SKR,
    one of the sink's fingers on VBN), hung from VDD through R_T (2.7 kohm): VSFB = VDD - I(M_SKR) R_T,
    so the sink gets all of VDD but V_GS,sf and about 0.14 V, and its replica runs at the sink's own V_DS;
    the sink has 25 fingers, not 24. Sink margin with both IIP3 tones 0.109 V at ss_cold 1.08 V (least
    of the 5 x 2 points), with one tone 0.164 V (iip3 and mix in the CI run at the end of the corners work, commit 904e570, extracted core);
    the bias takes 0.16 mA (limit 0.25 mA); power at tt 9.60 mW (9.37 mW before).
22. **Where the 1.08 V figures ended before the bleeder.** With the replica of item 17 (c), the follower of item 21
    and the drawn core, the CI run at the end of the corners work (commit 904e570) gave at 1.08 V: M_GM's margin 0.054 V (ss_cold) to
    0.097 V (ff_hot), met everywhere; the switch's margin -0.042 V (ss_hot), -0.019 V (ff_hot), 0.017 V
    (tt), 0.037 V (ss_cold), 0.059 V (ff_cold), and 0.084 V or more at 1.32 V (headroom bench, core's
    schematic); gain on the core's schematic 9.15 dB at ff_hot (9.20 dB on the extracted core); IIP3
    -7.06 dBm (ff_hot) and -6.95 dBm (ss_hot). headroom_switch has had three recorded attempts (item 18)
    and stays in signoff/pending with its best figure, and with it the design targets cg_design_target
    (9.5 dB) and iip3_design_target (-6 dBm), which the same gm/I_D limit holds back: none of the three
    gates anything locked (cg_corners 8 dB and iip3 -10 dBm are met).

## Margin at 1.08 V: a replica that holds, and current taken past the switches

Runs here, unless another is named, are `signoff sim signoff/boumix.toml BENCH` on the named corners, in a
scratch copy of the project whose netlisted leaves were edited before the schematics were (the core as its
schematic, `--schematic`), then on the schematics and the drawn core (extracted) in the project itself.

R1. **The replica's follower carried no set share (DR-17, DR-27).** Fix, at the cause: M_RC, a copy of M_R
    on V_GB, cascodes M_RS, so M_RS's drain sits at M_R's source, 55 mV above VRT, and M_RS and M_S2 see
    nearly one V_DS; I(M_S2)/I(M_RS) is then their width ratio at every corner and supply. M_S2 is 1.5 x
    M_RS, both at L = 0.52 um with twice the old gate area (spread). Share I(M_F)/I(M_S2): 0.312 at
    worst over the five corners and both supply ends, 0.291 at worst over 8 seeds at the slow corners (CI
    run of commit 5e44924, rows replica_share and replica_share_mismatch); the old follower carried 0.03
    to 5.9 uA of a branch of about 55 uA (DR-17), a share of 0.001 to 0.11.
R2. **A wider M_F at three times the current lowered the TAIL target and steepened its slope.** M_F at 800 um
    and then 420 um (bulk at VSS, 20 to 60 uA) left VRT rising 0.10 V from -40 to 105 C while M_GM's V_dsat
    rises 0.056 V: M_GM's margin 0.056 V at ss_cold against 0.088 V at ss_hot, and the switch's margin the
    mirror image (0.17 V ss_cold, 0.068 V ss_hot; headroom 5 corners at 1.08 V, scratch copy). Fix: M_F
    dense (60 um, 12 fingers, 20 uA) in its own isolated p-well with bulk at its source (no body effect),
    and a fixed drop I_R R_X (R_X 1.4 kohm rppd) under M_R for the level. M_GM's margin at 1.08 V is then
    flat, 0.066 to 0.081 V over the five corners (scratch copy), against 0.037 to 0.067 V before.
R3. **The switch replica copies the switch at (1 - k) I_D / 2 (DR-26).** M_R and M_RC are 9.3 um at I_R
    (about 40 uA), the switch's density at a crossing with the bleeder; 7.5 um at 50 uA before.
R4. **A mix at ss_cold, 1.32 V stopped with 'Transient op failed, timestep too small'** in the scratch copy
    (the core's schematic, first bleeder candidate): gmin stepping failed at -40 C with VBG singular, as in
    DR-14. The project's netlists converge there (the drawn core extracted, the same leaves; most -40 C
    runs still pass through ngspice's gmin stepping); nodesets on VBN, VBG and VBP in the scratch copy
    also converged. Not examined further; no run of the final CI logs 'timestep too small'.

The bleeder (bmx_bleed, M_BL, a PMOS from VDD into TAIL on VBP, a PMOS diode in bmx_bias on a copy of IREF,
its gate filtered by R_BP and C_BP) carries k I_D; the switches and loads carry (1 - k) I_D.

B1. **Candidate 1: k = 0.28, R_L + 4 % (4.0 um), C_F and C_X - 4 %.** mix on the drawn core: 11.97 dB at tt
    1.08 V, 10.71 dB at ss_hot 1.08 V, 9.98 dB at ff_hot 1.08 V (12.23 dB at tt, 1.2 V, model bench's whole-
    mixer run); the switch's margin at 1.08 V 0.10 V (ss_hot) to 0.22 V, and under 8 seeds at ss_hot
    0.060 V at worst (headroom, scratch copy). IIP3 -3.19 dBm at worst (ff_cold 1.08 V), power 9.6 mW at
    tt. Transistor P1dB at ss_cold 1.08 V (sw_mix, RF -30 to -14 dBm, scratch copy): the gain falls
    0.64 dB at -16 dBm and 1.46 dB at -14 dBm, P1dB about -15.1 dBm (-17 dBm before the bleeder; the
    -18 dBm stretch figure holds), and -14.1 dBm at tt 1.08 V. The iip3 bench's two tones at ss_cold
    1.08 V peak at about 1.2 mA of RF current against (1 - k) I_D = 2.1 mA, so k = 0.28 keeps the 30 % of
    DR-25 with 0.4 mA for the crossing's loss; no R_B change was needed. Attempt 1 of cg_tt_target:
    12.23 dB against 12.5 dB.
B2. **Candidate 2: R_L + 7 % (4.12 um), C_F and C_X - 7 %, k = 0.28.** 12.43 dB at tt 1.2 V, 12.17 dB at tt
    1.08 V; the switch's margin under 8 seeds at ss_hot 1.08 V fell to 0.044 V (seed 8, I_D 3 % high), below
    its 50 mV (headroom on the drawn core). Attempt 2 of cg_tt_target: 12.43 dB, and bought with a headroom row.
    mix at ss_hot and ff_hot was not run for this candidate: its headroom row failed first.
B3. **Candidate 3, the design: R_L + 7 %, k = 0.31 (M_BL 20 fingers).** A larger k takes current from the
    loads without touching g_m R_L, so the gain stays and the drop falls: 12.42 dB at tt 1.2 V, 12.17 dB at
    tt 1.08 V, 10.92 dB at ss_hot 1.08 V, 10.20 dB at ff_hot 1.08 V (mix on the drawn core); the switch's
    margin under 8 seeds 0.059 V at worst (ss_hot), M_GM's 0.065 V at worst (both slow corners). Attempt 3
    of cg_tt_target: 12.42 dB. Analysis: R_L and the IF pole's capacitors each trade gain against the
    switch's margin at ss_hot, 1.08 V at about 2.5 mV per 0.1 dB, and that margin is held by the worst of
    eight seeds, whose spread comes from the bias mirror M_D (2 um^2, 3 % of I_D per sigma); k beyond 0.31
    eats into DR-25's 30 %.
B4. **The design: candidate 3 with the IF pole raised to its budget.** Candidate 3's pole sat at 218 MHz at
    tt (nf), below the 225 to 245 MHz of the architecture: C_F 25.9 um and C_X 20.4 um square (8 % less
    area) put it at 225 to 231 MHz (nf tt, 1.08 and 1.32 V). 12.53 dB at tt 1.2 V (mix, drawn core), and
    the larger LO ripple on the IF node costs the switch 6 mV: 0.053 V at its worst seed (ss_hot 1.08 V,
    seed 8) against 50 mV. NF estimate 8.33 dB at tt 1.08 V, the bleeder 0.11 of F_rf. At tt, 1.2 V the
    bleeder carries 1.02 mA of M_GM's 2.85 mA at the DC point (g_m 5.5 mS against 32.7 mS, V_SD - V_dsat
    0.62 V), k = 0.34 of the running I_D of 3.04 mA; at ss_cold 1.08 V, k = 0.31.
    TAIL at the LO crossing over the supply (mix, CI run of commit 5e44924, 1.08 / 1.32 V): tt 0.255 /
    0.283 V, ss_cold 0.226 / 0.251 V, ss_hot 0.282 / 0.314 V, ff_cold 0.234 / 0.257 V, ff_hot 0.295 /
    0.323 V, a spread of 27, 25, 33, 23 and 29 mV (72 to 111 mV before R1); M_GM's margin at 1.08 V 0.074
    to 0.083 V over the five corners, and 0.065 V at the worst of 8 seeds.
    Transistor P1dB with it (sw_mix, RF -30 to -14 dBm, the drawn core extracted): the gain falls 0.85 dB at
    -16 dBm and 1.23 dB at -15 dBm at ss_cold 1.08 V, P1dB about -15.6 dBm; at tt 1.08 V about -14.7 dBm.

### The extraction with the schematic's names (layout/fingers.py)
E1. **The extracted core now keeps the schematic's device names**, each matched by the nets it connects and
    placed in one wrapper per schematic instance (bmx_core_xgm, bmx_core_xsw, bmx_core_xload, bmx_core_xbl),
    so probes such as xcore.xgm.xm_gm are the same on both and headroom and nf run on the extracted core.
    Failures met on the way, each fixed: (a) the model bench found M_GM and the switches by scanning the
    lines of `.subckt bmx_core` and stopped with an IndexError once they sat in the wrappers: it reads the
    wrappers too; (b) the planted drain-via fault stopped counting as caught, since fingers.py (rightly)
    refuses a layout that does not match, inside the fault's build: the extraction is its own make rule and
    the fault builds the GDS alone; (c) each load resistor is drawn as two 2 um pieces that Magic leaves
    apart, one schematic device against two: parallel rppd pieces of one length are joined as w = k w, as
    LVS does (+0.017 dB at tt: the kit widens each piece by 0.006 um); (d) R_LP's and R_LN's body is VDD on
    the schematic (bmx_load has no VSS port) and VSS in the layout, both AC ground: a body tied to the
    resistor's own end is not compared, and the netlist's header names the device.
E2. **Why the extraction raises the gain, with the bleeder.** Extracted against schematic core, mix at 1.08 V:
    +0.18 dB at tt (12.27 against 12.10 dB) and +0.20 dB at ff_hot (10.26 against 10.06 dB). Taking the two
    83 fF capacitors between TAIL and IFP_C, IFN_C (the switches' drain and source straps side by side on
    Metal3: each switch's C_ds) out of the extracted netlist gives 11.99 and 9.95 dB: they account for
    +0.29 and +0.31 dB, the rest of the wiring for -0.11 dB, as before the bleeder (design notes M4: +0.30
    and -0.11 dB at tt). The mechanism DR-23 gives, I_D raised through C_ds, does not carry it here: headroom
    at tt 1.08 V gives I_D 3.043 mA with the capacitors and 3.042 mA without. The bleeder does not change
    the effect; its mechanism was not examined further (scratch copy of the project, `signoff sim` mix and
    headroom at tt and ff_hot, 1.08 V).
E3. **Wire loads between the drawn core and the undrawn blocks** (DR-23): the kit's cparasitic on LOGP, LOGN
    (8 fF, about 80 um), IFP_C, IFN_C (5 fF, 50 um) and VBG (6 fF, 60 um) in bmx_top, about 0.1 fF/um from
    the kit's Magic rules for Metal2 and Metal3. They cost 0.017 dB at tt (mix, before the bleeder).

### The settled offset (lo_only)
O1. **The old lo_only read a released state, not the settled one (DR-20).** It held the follower gates at
    VSFB with ideal switches until 40 ns, so C_AC kept the IF nodes' instantaneous LO ripple (90 mV rms
    differential) at the instant of release instead of its average: old minus new offset +1.19 mV on
    average (sigma 0.21 mV) on every one of 30 seeds at tt, still decaying in the window (drift -0.05 to
    -0.09 mV), the per-seed error correlating -0.77 with the ripple at 40.3 ns. Fix: no switch and no initial
    condition; the run starts from the operating point and reads two whole IF periods from the first 10 ns
    mark past five R_AC C_AC, the time constant taken from the devices' own values at the corner and seed
    (181.5 to 183.4 ns at tt), which the post checks. Mean -+ 3 sigma -3.76 to +3.87 mV against -2.68 to
    +5.16 mV with the old bench on the same netlists; the leakage agrees within 0.2 dB per seed. Reading at
    10 tau instead moves the offset by at most 0.14 mV (seed 7), the tail of the LO's start-up step. Each run
    takes 39 s against 9.5 s (max step 10 ps: against 5 ps the offset moved < 0.6 uV, the leakage < 0.004 dB
    on seeds 7, 19, 23; 20 ps moved the leakage 0.08 dB).
O2. **tran with a start time leaves linearize's first sample extrapolated** (0.4 mV off on a test RC): the
    output is kept from one IF period before the window and the last 20 ns are read.
O3. **A window one sample too long showed a false drift** (4001 samples against 4000 gave 0.107 mV: its
    halves were not whole LO periods of a 0.2 V ripple). measure.mean_and_drift refuses any window whose
    halves are not whole periods.

### The corner crossings (make crossings)
X1. **A locked row was missed at a crossing before the bleeder.** On commit 828c54f, IIP3 at fast MOS, wcs
    passives, 105 C, 1.08 V was -10.08 dBm against the locked -10 dBm (two runs), and the gain at slow MOS,
    bcs, 105 C, 1.08 V 8.96 to 8.98 dB: the five locked corners never pair fast silicon with high rppd hot
    at low supply. The bleeder design gives -5.02 dBm and 9.72 dB there (make crossings on e1e08f9 with the
    leaves of that hour). The crossings are outside CI: a change that brings the miss back shows only when
    make crossings is run again, so it is run on every design change that lands (its CSV names its commit).
X2. **The first crossings run mixed two designs:** `make layout` ran with a changed fingers.py during it.
    Fix: crossings.py hashes every file the runs read before and after and fails every run if any changed.
X3. **signoff sim's exit code cannot judge the crossings** (the tt-only rows are read at them and end the
    call with exit 1), and each row's own supply sweep ran every crossing three times: each run is judged
    by signoff's own line for it, with one call per supply end (--at vdd).
X4. **The switch's margin at one crossing is met by less than a millivolt.** make crossings on commits
    fe0884c and a547f0c: headroom's sw_vds_ov 0.0507 V at fast MOS with wcs passives, 105 C, 1.08 V, against 50 mV
    (the lowest of the eight; 0.053 V is the worst seed at ss_hot 1.08 V in CI). High rppd raises R_L's
    drop by about 10 % there, which the switch replica does not see (it copies the switch and M_GM, not the
    load). Met without mismatch; the crossings run no seeds, so a seed there would likely take it under.
    Recorded, not mended: the lever is the same as in item B3 (R_L or the IF pole against the switch).
    With all four leaves extracted and R_L at 4.24 um (make crossings on commit 7b68c12's sources) the same
    crossing gives 0.053 V: met by 3 mV, without mismatch.

## Junction areas

No instance gives as, ad, ps or pd: the kit's sg13_lv_nmos subcircuit computes them from W and ng
when as is 0. Read from the operating point of a core check at tt: M_GM (260 um, 65 fingers) as = ad =
50 um^2, ps = 289 um; a switch (80 um, 16 fingers) ad = 15.2 um^2 and C_jd = 13.8 fF. So every MOS is
simulated with junction areas.

## Noise method against a hand calculation (transconductor alone)

nf tt (schematic; the run before the TAIL target moved to 0.225 V, which moved F_rf by 0.01 dB), .noise at 1 GHz on IFP_C at the balanced point, device totals over the 50 ohm
source's (rrf): R_B 0.0394, C_C's series resistance 0.0011, M_GM 0.701, so F_rf = 1.742 (2.41 dB).
By hand, with the source impedance Z_s = 50 ohm + 1/(j w C_C) (C_C = 4.1 pF, 39 ohm at 1 GHz):
- R_B: its noise current 4kT/R_B flows into Z_s || Z_G, the source's voltage 4kT R_s divides as
  Z_G/(Z_s + Z_G); the ratio is |Z_s|^2/(R_B R_s) = (50^2 + 39^2)/(2000 x 50) = 0.040, against 0.0394.
- M_GM: the drain noise 4kT gamma g_m referred to G is 4kT gamma/g_m; against the source's
  4kT R_s |Z_G/(Z_s+Z_G)|^2, with |Z_G/(Z_s+Z_G)| = 0.83 (v(G) = 16.6 mV of the 20 mV open-circuit
  voltage in the core check) and g_m = 33 mS: 0.88 gamma. .noise gives 0.701, so gamma = 0.80, the
  value expected of a short channel in moderate inversion (gm/Id = 11).
The resistor part agrees to 2 %; the transistor part fixes gamma at a plausible value, so the
bench's per-device sum (and rppd's noise, which is present: R_L and R_B both show) is trusted.

## Layout: the drawn core

`bmx_core` (bmx_gm, bmx_sw, bmx_load) is drawn by one Magic script, `layout/bmx_core.tcl`, from the
kit's generators, every size a Tcl variable at its top; `make layout` writes build/layout/bmx_core.gds
and adds EXTBlock (111/0) over each rppd with `layout/extblock.py` (KLayout's Python module);
`make layout-png` renders doc/bmx_core_layout.png and doc/bmx_core_layout_devices.png and prints the area.
The estimated wire loads (C_WG, C_WLOGP, C_WLOGN, C_WTAIL, C_WP, C_WN) are gone from the three leaves;
bmx_sf keeps its C_WG. The configuration is `signoff/bmx_core.toml` (kind analog, including the locked
`signoff/bmx_core.limits.toml`); its bench `benches/core.sp` drives the core as the whole mixer does
(bmx_bias, bmx_lobuf and the two bmx_sf followers as schematics around it, the fixture's sources and
IF load) and prints cg_ifc_db (`measure/post.py core`).

Floorplan: C_C at the left (RF on TopMetal1 at the left edge, G on its Metal5 plate); R_B beside it; a
device column with, from the bottom, the G line (Metal2), M_GM (65 fingers, a 2-finger dummy and a tap at
each end, gates contacted at the bottom), the VSS tap band (substrate tap, Metal1 and Metal2 across the
column: the shield between G and the LO wires), LOGN, the switch quad A1 B1 B2 A2 (A = M_SWP gate on
top, B = M_SWN gate below, 24 fingers of 5 um each, so 48 fingers and 240 um a device, 2-finger dummies and taps at the ends, all sources on one
TAIL strap), LOGP, the IF lines (Metal3), the loads D P N P N D (two 2 um segments per side, end dummies on
VDD) and their VDD bar (Metal2 and Metal3); C_FP | C_X | C_FN right above the loads, VDD on TopMetal1
over them. Source and drain straps on Metal3, risers on Metal4. 156.9 x 64.9 um, 10177 um^2
(`make layout-png`; signoff's figure bmx_core.area_um2 = 10177.0 in the run of the Results below).
The quad of 240 um switches (57 um wide) is the column's widest row; the M_GM row (48 um) is centred
under it.

### Layout failures met
L1. **cap_cmim would have been drawn 30 um, not 52 um.** The Magic generator clamps w and l to its
    wmax/lmax defaults (30 um) and only warns on stderr: a probe of `gencell sg13g2::cap_cmim cc w 52 l 52`
    gave a 31.2 um box. Fix: every capacitor call passes `wmax 80 lmax 80` (C_C is 52 um, and C_F was
    38 um before the current retune); the kit's KLayout deck has no maximum MIM size and passes, and
    LVS compares MIM area and perimeter within 1 % if a clamp ever comes back.
L2. **The MOS generator labels only nf of the nf + 1 source/drain strips** (nf = 8 gives D0 to S7; no
    D8, so `findlabel` of the last strip fails). Fix: the straps place each via2 at
    x0 + 0.15 + i * pitch, the pitch read from the generated cell's width, not from labels.
L3. **First floorplan: IF capacitors far from the loads, VDD through about 6 ohm** (commit e24ee6c).
    The capacitor row sat above C_C's top, 25 um over the loads: the IFP riser ran over C_C's plate
    (G), and VDD came down a 62 um, 2 um Metal4 strap at the right edge and then 35 um of 1 um
    Metal2 (88 mohm/sq in Magic's extraction rules: about 6 ohm, 17 mV at the core's 3 mA, taken from
    the switches' headroom and not seen by a capacitance-only extraction); 10331 um^2. Fix: the row
    right above the loads (risers of a few um, none over C_C), VDD dropped beside C_FP on a 3 um
    Metal4 strap onto a 1.6 um Metal2 and Metal3 bar (about 2 ohm, 6 mV); 9877 um^2. The gain did
    not move (12.569 against 12.572 dB at tt, 1.08 V, extracted).

L4. **IFP_C's label fell off its IF line when the quad grew to 240 um switches.** The quad (57 um)
    outgrew the M_GM row (48 um) that had set the column's width, and the label kept its old x, past
    the end of the shorter IF line: LVS found 11 nets in the layout against 10 (IFP_C open from its
    port). Fix: the label is placed on the line from the line's own coordinates, and the VSS band, the
    LO lines and the IF lines span the wider row.
L5. **The band widened to the left ran into R_B.** Widening the rows to the quad's width from the
    left end put the VSS band's Metal1 and the salicide block of R_B within their spacings: KLayout's
    deck gave Sal.e and M2.b errors. Fix: the rows are centred on one axis and the column moved so that
    the wider row ends 5.5 um right of C_C; R_B keeps its place. 0 errors since.

### Results
These are the figures of signoff's own per-finger extraction, before the core was simulated from the
project's merged extraction (item M4 below); the figures of the merged extraction are in the README and
the datasheet, from the CI run they name.

Run of 2026-12-25 on commit 3c86f01's sources: `make netlist layout`, then
`signoff run signoff/bmx_core.toml -j 3` (about 4.5 min: DRC 10 s, spec 241 s): **SIGNOFF PASS**
- drc: 0 errors in the kit's KLayout deck (density rules run only on cells with density = true,
  antenna rules not run: signoff's notes).
- lvs: '10 devices and 8 ports match' (netgen, parallel devices merged, shorted dummies dropped):
  M_GM 260/0.26, M_SWP and M_SWN 240/0.13 each, R_LP and R_LN 4/3.84 (two 2 um segments each), R_B,
  C_C, C_FP, C_FN, C_X.
- pex (capacitance only): 429.7 fF of wiring (bmx_core.wiring_fF). By net, summed from the Cw* of the
  extracted netlist: TAIL 249 fF (66 to VSS, 83 each to IFP_C and IFN_C: the 240 um switches' drain
  and source straps side by side on Metal3), IFP_C 119 fF, IFN_C 120 fF, G 62 fF (51 to VSS), VDD
  36 fF, LOGP 22 fF, LOGN 20 fF, RF 12 fF. The estimates removed from the leaves were 15 fF (G, TAIL)
  and 20 fF (LOGP, LOGN, IFP_C, IFN_C): TAIL and the IF nodes carry far more than estimated.
- faults: `tests/faults/core_drain_via_slip.patch` (A2's drain strap drawn without its via2) is
  caught by lvs: 'sg13_lv_nmos: 15 in the layout, 3 in the schematic (parallel ones as one); 22 nets
  in the layout, 10 in the schematic ...'.
- spec core_cg (cg_ifc_db, >= 8 dB), extracted core against its schematic (the leaves without wire
  loads, `signoff sim signoff/bmx_core.toml core -j 3 --schematic`, same day), in dB:

| corner | extracted 1.08 V | extracted 1.32 V | schematic 1.08 V | schematic 1.32 V | extraction's cost 1.08 / 1.32 V |
|---|---|---|---|---|---|
| tt | 12.93 | 13.53 | 12.89 | 13.45 | +0.04 / +0.07 |
| ss_cold | 14.38 | 14.93 | 14.34 | 14.87 | +0.03 / +0.06 |
| ss_hot | 11.63 | 12.34 | 11.69 | 12.34 | -0.06 / -0.00 |
| ff_cold | 13.77 | 14.43 | 13.64 | 14.29 | +0.12 / +0.14 |
| ff_hot | **10.86** | 11.65 | 10.82 | 11.57 | +0.04 / +0.08 |

  Least 10.86 dB at ff_hot, 1.08 V: met with 2.9 dB to spare. Extraction moves the core's gain by
  -0.06 to +0.14 dB, mostly upward. The wiring cannot raise the gain; the extracted netlist gives
  every finger as its own device (the schematic gives M_GM as one device of 65 fingers), so the
  kit's model sees other per-device geometry. This was not examined further; the effect is inside
  the 0.5 dB allowance of DR-6 either way. The same run prints the gain at the followers' outputs
  (cg_db, 9.20 dB at ff_hot, 1.08 V, extracted core): that row (cg_corners) stays judged in boumix,
  where the whole mixer wires the extracted core in.

## The model, the long sweeps, the datasheet

`model/mixer.py` holds the equations; `model/bench.py` is the command bench `model` that simulates the
blocks at the corner through the netlists signoff gives (the drawn core extracted) and writes the
model's parameters (its docstring lists the decks). Figures here are from
`signoff sim signoff/boumix.toml model --corner tt,ss_cold` (2026-12-25), model against the whole
mixer's transistor transient in the same run.

M1. **The model's gain 2.7 dB below the circuit's at ss_cold (10.38 against 13.12 dB).** The first
    bench took the IF nodes' differential impedance from an AC run at the balanced hold (both switch
    gates at V_GB): |Z_diff| = 335 ohm at 100 MHz, 424 ohm at 1 kHz against 2 R_L = 578 ohm. With both
    switches on, the pair is a path from IFP_C through one switch, TAIL and the other switch to IFN_C
    (about 1.6 kohm differential), which the commutating switches never are: in operation one side's
    switch is off while the other is cascoded by M_GM. Fix: |Z_diff| at the IF is read with the LO
    running, from a small differential IF current (0.1 mA a side) injected into the IF nodes in the
    bench's LO run: 455 ohm at ss_cold, and the model came to 13.03 dB against 13.12 dB
    (cg_error_db -0.09 dB; -0.09 dB at tt too). The hold's value is still printed (zdiff_hold_ohm),
    not used.
M2. **The first circuit fault was caught by 0.24 dB at one corner.** C_AC entered 6.4 x 64 um
    (one side of the plate slipped, 0.6 pF): the model's a_out fell by 2.1 dB (cg_a_out_db -3.37
    against -1.30 dB at tt) and cg_model failed only at ff_hot (7.76 dB against 8 dB; 8.25 dB at
    ss_hot), with the model 0.04 dB from the circuit there (faults run of
    `signoff run signoff/boumix.toml --only faults`, 2026-12-25). A catch that close says more
    about where the margin is than about the slip: the planted case is the slip of the whole size,
    6.4 x 6.4 um (tests/faults/coupling_cap_slip.patch), which every corner catches. The
    one-sided slip is recorded here as the gain's sensitivity to C_AC: a tenth of it costs 2.1 dB.
M3. **The model's P1dB is about 3 dB above the transistors'.** Transistors with the extracted core
    (`make sweeps`, doc/results/rf_power.csv): at ss_cold the gain falls 0.25 dB at -20 dBm and
    1.60 dB at -15 dBm, so P1dB is near -17 dBm; at tt 0.15 and 0.95 dB, near -15 dBm. The model
    (doc/results/model_p1db.csv, same sources) gives -13.9 and -11.7 dBm: at -15 dBm it loses 0.7 dB
    where the transistors lose 1.6 dB. Attempt 1: the clipping table first counted M_GM's whole
    current (into VSS), blind to the current that the other switch takes when the on-switch's drain
    falls; the on-switch's own current moved P1dB by less than 0.1 dB (the other switch takes almost
    nothing above 0.2 V with its gate at the LO's trough). Attempt 2: the table as the LO fundamental
    of the differential current over 16 LO phases (DC sweeps; at a crossing both gates sit near V_GB
    and a low drain hands current to the other side): 0.3 dB closer at ss_cold. What the quasi-static
    tables leave out is the suspect: the load's current comes in LO half-periods into a node whose
    pole (about 230 MHz) does not average them, so the conducting side's instantaneous drop exceeds
    the mean one that both tables see. Not resolved in that round: the stretch row reads the model's
    P1dB, which is above -18 dBm at every corner, and the transistor points, recorded beside it in
    the datasheet, are the figure a user should take.
M4. **CI took 26 minutes once the model bench and its rows came in** (clean clone, 2026-12-25: 1560 s
    wall, 124 min of CPU on 8 cores, with the sweeps running beside it). Cause: signoff's own
    extraction gives every finger as a device of its own, so each run on the extracted core evaluated
    161 single-finger MOS where the schematic has 5: mix took several times as long on the extracted
    core as on the schematic, and the model bench, the core bench, iip3 and lo_only with it. Fix: the
    project's own extraction (signoff's [[cell]] key extracted): Magic with 'ext2spice merge
    aggressive' (layout/extract.tcl), then each merged MOS written as one multi-finger device,
    w = k w_finger and ng = k, its junction areas left to the kit as on the schematic
    (layout/fingers.py), the wiring capacitance as Magic extracts it. Not M = k: the kit draws one
    mismatch sample per instance and scales it with the instance's own W L, so M = 48 would give a
    switch one finger's mismatch. signoff checks that it matches the schematic and holds at least half
    of Magic's capacitance. mix at tt: 3 runs in 9 s. The gain at tt moved from 11.86 dB (per-finger
    extraction) to 11.98 dB (schematic 11.79 dB). Of the extraction's +0.19 dB, the switches' drain and
    source straps side by side on Metal3 (TAIL to IFP_C and to IFN_C, 83 fF each) account for +0.30 dB:
    with those two capacitors taken out of the netlist mix gives 11.69 dB (-0.11 dB, the other 260 fF
    of wiring). Why a capacitance across each switch raises the conversion gain was not examined
    further; the effect is inside the 0.5 dB that the architecture allows the extraction.
M5. **The merged extraction left pieces floating for DC.** The first CI run on it (2026-12-25, 3 min 15 s)
    failed: the model bench's operating point met 'singular matrix' at xcore.rl_n0_a_n200_n384_, and
    signoff noted that mix's, iip3's, lo_only's and core's operating points converged only by ngspice's
    transient fallback. Cause: 35 of Magic's capacitors (10 fF of 425 fF) join the rppd cells' inner
    pieces, which no device terminal or port touches, to other nets; signoff's own per-finger
    extraction had not shown it. Fix: layout/fingers.py leaves out capacitors to such pieces and those
    of 0 fF, and writes their count and sum into the netlist's header.

### Long sweeps (make sweeps)
S1. **The first rf_power.csv listed every point but tt as missing** (sweeps branch, first run). Cause:
    doc/results/sweeps.py took a run's corner from the deck's first line, which names the process
    ('ss'), not the corner. Fix: the corner comes from the run folder's name; the whole `make sweeps`
    ran again from the fixed commit.
S2. **Every point 'failed: the core was schematic' once the project's extraction came in** (first
    `JOBS=8 make sweeps` of 2026-12-25). Cause: sweeps.py recognised the extracted core by signoff's
    header line 'bmx_core, extracted by Magic'; with the [[cell]] key extracted signoff writes
    'bmx_core, extracted by the project'. Fix: both lines count as extracted; the sweeps ran again.

## The whole mixer drawn: LO buffer, followers and bias, and the model's g_m at RF

The LO buffer, the IF follower and the bias are drawn by one short Magic script each (layout/bmx_lobuf.tcl,
bmx_sf.tcl, bmx_bias.tcl; first cuts by three helpers, their failures entered here) and signed off as their own
kind analog configurations (signoff/bmx_lobuf.toml, bmx_sf.toml, bmx_bias.toml, one row each). `make layout`
builds all four blocks; each extraction keeps the schematic's device names (layout/fingers.py).

### Layout failures met
L6. **An NMOS in an isolated p-well got a body net of its own** (bmx_sf's M_SF rows, bmx_lobuf's M_F,
    bmx_bias's M_SFR: fingers stopped, 'no extracted device connects these nets'). Magic rebuilds the p-well
    of each generated subcell from that cell's own diffusion; under the deep n-well that p-well is not the
    substrate, so no tap in the parent reaches it. Fix: the device is flattened into the top cell
    (`flatten -doinplace`, its copied terminal labels erased), so its diffusion and the p-tap on the source
    net share one p-well; in bmx_bias the generator's guard ring (`guard 1`, with `topc 1 botc 1` against
    pSD.j) is that tap.
L7. **The kit's deep-n-well generator fails nmosi.d in the KLayout deck** (n-well over nBuLay 0.365 um, 0.62 um
    needed); Magic's default DRC style does not flag it. Fix: n-well bands 0.7 um wide inside the ring. With the
    kit's 1.05 um ring a 20-finger row needed a 16.4 um well (nmosi.b, nmosi.c); bmx_sf's ring is 0.8 um to keep
    the schematic's 16 x 24 um, bmx_bias's ring diffusion sits 1.35 um inside the nBuLay (nmosi.b, 1.24 um).
L8. **The rppd generator's snake gave garbage devices in Magic's extraction** (l = 3.5 mm and 0.3 um pieces,
    bmx_lobuf's 219 um R_IB2). Fix: R_IB2 drawn straight along the right edge, R_IB1 along the top.
L9. **EXTB.b between two resistors end to end** (R_GBP and R_GBN 0.6 um apart: their EXTBlock, grown 0.18 um,
    0.24 um apart against 0.31 um); Magic does not know the layer. Fix: 0.8 um apart.
L10. **rppd 0.5 um wide misses M2.d in its generator's head** (0.36 x 0.37 um of Metal2, 0.144 um2 needed):
    R_AC, R_F and R_BP keep 0.5 um; the blocks' own Metal2 on both ends makes the area.
L11. **Magic's 'Metal6 overlap of via5 < 0.32'** in bmx_bias's via stacks (TopVia1 inset 0.25 um). Fix: 0.4 um.
L12. **The substrate's wiring capacitance landed on VR** (84 fF in bmx_bias's extraction, 13 fF of it from VBG)
    while M_SFR was a subcell whose guard ring is wired to VR. Fix: M_SFR flattened (L6); it now lands on VSS.
L13. **The devices picture framed a long resistor** (bmx_sf's R_AC standing beside C_AC gave a 1400 x 3199 px
    picture of 336 kB). Fix: R_AC along the capacitor's top edge. layout/render.py frames every MOS and rppd, so
    bmx_lobuf's and bmx_bias's device pictures still show most of the block (R_IB1, R_IB2, R_F span it).

### The isolated p-wells in sign-off
T1. **signoff's LVS refuses the schematic's isolbox** in all three blocks: 'in the schematic, XD_ISO uses
    isolbox, which is neither a defined subcircuit nor a device of the kit', after it took the kit's KLayout deck
    for the isolbox (which that deck extracts). A schematic in the kit's LVS format (`D_ISO ... isolbox`, as
    xschem's lvs_format writes it) is read as XD_ISO all the same. The schematics keep their isolbox (its
    junctions are simulated) and no LVS-only netlist is written; the three lvs items stand in signoff/pending
    with 'tool:' reasons. Standing in: layout/fingers.py now also stops on a matched device whose drawn W or L
    is more than 1 % from the schematic's (tests/test_fingers.py: a load drawn 38.4 um for 3.84 um), and it
    carries the isolbox onto the extracted nets; signoff's netgen comparison of the project's extraction with
    the schematic printed 'Circuits match uniquely' for bmx_lobuf (33 devices, 18 nets) and bmx_bias.

### The model at RF (DR-19)
Runs: `signoff sim signoff/boumix.toml model --corner tt` while designing, and the figures below from
`signoff sim signoff/boumix.toml model --corner tt,ss_cold` on commit b191773's sources (bmx_sf extracted with the
core, bmx_lobuf and bmx_bias still schematics); model against the whole mixer's transistors in the same runs.

M6. **g_m read at RF, TAIL's capacitance and C_ds as parameters.** The model's gc is now
    (2/pi) gm_rf eta_sw eta_tail: gm_rf = |I_DS / V_G| of M_GM at 1 GHz from a -40 dBm tone with the LO running and
    TAIL and the loads real (run rf); eta_sw the commutation's quasi-static loss from the DC step (run commute);
    eta_tail = |g_s - j w C_ds| / |g_s + j w (C_tail + C_ds)| with the off switch's C_ds from an AC run at 1 GHz
    with one switch on and the IF nodes held (run cds) and TAIL's admittance Y = -I_DS / V_TAIL from the tone
    with the IF nodes held (run tail). First cut: Y read with the loads real, 19.3 + j 5.1 mS at tt, taken as
    732 fF at TAIL: eta_tail -0.29 dB and the model 0.59 dB below the circuit (12.0 against 12.5 dB). Cause:
    with the loads real the IF nodes are no RF ground, and the IF node's own impedance in series with the
    switch shows in Y as a capacitance whose current still reaches the IF node. Fix: the tail run holds the IF
    nodes: Y = 28.0 + j 1.8 mS, C_tail 201 fF and C_ds 83 fF (the switches' straps side by side, as E2
    found), eta_tail -0.016 dB. Term by term at tt: gm_rf 31.34 mS (the DC step's mean with the LO on 32.25 mS),
    (2/pi) gm_rf R_L 15.08 dB, eta_sw +0.09 dB (the switches steer with g_m(t) in phase), eta_tail -0.02 dB,
    H_IF -1.64 dB, a_out -1.32 dB: 12.19 dB against the circuit's 12.47 dB (cg_error_db -0.28 dB; ss_cold
    -0.26 dB). At the core's IF nodes the model gives 13.51 dB and the same rf run's transistors 13.90 dB; the
    tail run's own IF current gives gc 20.60 mS where the model's product gives 20.11 mS: of the 0.28 dB, 0.21 dB
    is M_GM's g_m with the loads real (TAIL swings 1.56 times G there, 1.15 times with the IF nodes held) against
    the commutation measured with the IF nodes held; it was not split further.
M7. **The transistors compress earlier than the model (row p1db_agreement, pending).**
    The model bench now sweeps mix's circuit itself, -30 to -5 dBm at the corner's own supply, and prints its P1dB
    beside the model's. Three attempts, each at tt 1.2 V / tt 1.08 V / tt 1.32 V (model less transistors):
    (1) the switches' current runs out at (1 - k) I_D, the bleeder's current taken past them (i_sw = max(id - I_bl,
    0) on the DC transfer; before it the model's P1dB was -11.7 dBm at tt): +1.20 / +1.96 / +0.74 dB;
    (2) TAIL's capacitance from the held run and the followers' own compression (follower.csv, the followers
    alone over the IF amplitude: 0.2 % at 0.3 V a side, nothing): +1.17 / +1.94 / +0.71 dB;
    (3) TAIL integrated over the RF period as one node (C_T dV/dt = I_bl(V) + g_s max(V_on - V, 0) - id(t), the
    bleeder to its triode, so that the charge stored while the switches are off comes out of the next lobe):
    +1.34 / +2.05 / +0.92 dB, worse, and taken out again. With the whole of M6 in: +1.19 dB at tt, +1.48 dB at
    ss_cold (-14.22 against -15.70 dBm). What the transistors show and the model's quasi-static tables do not
    (tt, -10 dBm, the circuit run with the IF nodes saved): the core's own gain at IFP_C, IFN_C falls 2.85 dB
    (the model's 2.08), the followers add 0.43 dB in the mixer although alone at the same IF amplitude they are
    linear, TAIL's mean rises 23 mV and its least falls to 0.135 V (M_GM into triode at the current peaks), and
    the spread over the supply is twice the model's (1.9 against 0.8 dB from 1.08 to 1.32 V): headroom at the IF
    trough under the rectified current, which the tables read at the hold's DC levels. Left open with its best
    figure; the stretch row p1db_stretch keeps reading the model's P1dB, and the transistors' P1dB now stands
    beside it at every corner in the model bench's output. In the CI run that the README names (all four leaves
    extracted, R_L 4.24 um), model less transistors: tt +1.26 dB (-12.61 against -13.87 dBm), ss_cold +1.50,
    ss_hot +2.39 (-12.65 against -15.04 dBm), ff_cold +0.86, ff_hot +1.57 dB.

### The whole mixer extracted
G1. **cg_tt_target was missed once all four leaves were extracted: 12.38 dB at tt against 12.5 dB.** mix at tt
    on commit bceb14e's sources (all four extracted, R_L 4.12 um): 12.376 dB; with one leaf at a
    time back on its schematic (`signoff sim` with a scratch configuration): bmx_lobuf's extraction costs
    0.082 dB, bmx_sf's 0.086 dB (H_AC 0.035 to 0.040 dB of it, the gate's wiring), bmx_bias's nothing. The same
    extraction gave the switch more room at the IF trough: headroom_switch_mismatch 0.077 V at ss_hot 1.08 V
    (seed 4), against 0.053 V with only the core drawn. Fix (commit 917d4d4): R_L 3 % up (4.12 to 4.24 um, 294 ohm), C_F and C_X
    3 % down (25.5 and 20.1 um) to keep the IF pole: mix at tt 12.58 dB; headroom_switch_mismatch 0.065 V,
    headroom_gm_mismatch 0.065 V (ss_cold 1.08 V, seed 2), the replica's share 0.29 at least (probe runs of
    `signoff sim signoff/boumix.toml headroom --corner ss_hot,ss_cold` and `mix --corner tt,ff_hot`); the IF
    pole at tt 229 / 223 MHz at 1.08 / 1.32 V (nf). An intermediate 4.19 um gave 12.496 dB. The margin that R_L
    spent comes with the drawn LO buffer: with every leaf on its schematic (CI's side run) the switch's margin
    under mismatch is 0.038 V at ss_hot, 1.08 V, seed 8, below the 0.05 V budget; the row is judged on the
    extracted mixer, where it holds. The buffer's gate swing is lower extracted (lobuf_block 0.18 to 0.23 V a
    side against 0.20 / 0.22 V at tt on its schematic), which lowers the conducting switch's overdrive at the
    trough; that cause was not checked at the seed itself.
N1. **An operating point at ss_cold, 1.32 V failed under mismatch** (seed 7 of headroom: 'Transient op failed,
    timestep too small', gmin stepping with VBG singular, as R4 and DR-14) once the LO buffer and the bias were
    extracted. Fix in the benches: nodesets on VBN and VBG beside the one on IREF (the whole mixer's benches and
    the model bench); all 8 seeds then converge there.
G2. **The drawn LO buffer against its budgets (not gated).** lobuf_block in the CI run of commit 7b68c12 (the
    buffer extracted, the core's schematic as its load, every corner and both supply ends): its current 1.77 to
    2.20 mA against the 1.6 mA budget (item 6: the tail sized at its real V_DS); the LO at a switch gate 0.18 to
    0.23 V a side against 0.20 to 0.30 V; the share of the LO period with both switches carrying more than 10 %
    of their sum 0.063 to 0.126 (the switches' channel currents; lobuf_check reads it from the drain resistors'
    currents and gives about twice that, item 4). The buffer's own row, M_GM's margin at the LO crossing, holds.

## Repairs of the drawn mixer: mismatch, straps, the LO input (DR-29 to DR-32)
Runs: `signoff sim` of one bench at a time on the sources named; "before" is commit 008b434 (the landed design
with headroom printing the switches' current), every leaf extracted unless said.

H1. **The switch's margin under mismatch failed at a crossing (DR-29).** headroom with 8 seeds at the fast, wcs,
    105 C, 1.08 V crossing (`signoff sim doc/results/crossings.toml headroom --corner ff_wcs_hot_108 --at
    vdd=1.08 --samples 8`, before): the conducting switch's V_DS - V_ov from 91 mV down to 3.2 mV (seed 8), four
    seeds of eight under 50 mV. At ff_hot, 1.08 V the same run gave sigma(I_D) 0.117 mA and sigma of the
    switches' current 0.093 mA over the 8 seeds (I_D 3.25 mA nominal). Cause: the bias diode M_D (8/0.26 um,
    2.1 um2) set I_D for all 32.5 copies in M_GM, and the bleeder's reference M_BN was one 4 um finger on VBN,
    so both I_D and the bleeder carried a few percent of error each and the switches took the difference.
    Fix: the diode became a stack of 4 um fingers at M_GM's length, 5 over 4 in series (9.4 um2, M_DA and
    M_DB), and the bleeder's reference a three-level stack of 4-finger copies of M_GM on VBG (M_BC1 to M_BC3,
    12.5 um2), so that the bleeder takes a share of I_D. A plain 16/0.52 um diode of the same area was tried
    first in a DC deck at the five corners: its V_T differs from M_GM's 0.26 um one so much that I_D moved from
    0.88 to 1.67 of the intended over the corners. The stacks of 0.26 um fingers keep M_GM's V_T; the diode
    stack runs within +2 / -3 % of the old diode's current over the corners (lowest at ff_hot), the reference
    stack within 1 % of its share of M_GM's current. In the CI run, at ff_hot, 1.08 V over the same 8 seeds:
    sigma(I_D) 0.054 mA (1.7 %) and sigma of the switches' current 0.036 mA, against 0.117 and 0.093 mA before;
    the switch's margin 0.168 to 0.206 V (0.118 to 0.200 V before). The crossings with their seeds (make
    crossings on commit d885b91, all four leaves extracted): the switch's margin 59.0 mV at worst
    (ff_wcs_hot_108, seed 4), M_GM's 62.3 mV (ss_bcs_cold_108, seed 5). G1's reading of the schematic's low
    margin (the buffer's gate swing) was not what the seeds show: the seeds' spread follows the switches'
    current, and the extraction adds 18 mV both at the nominal point and at the worst seed (ss_hot, 1.08 V, seed 4,
    CI run).
H2. **The stacked diode cost 0.2 dB of gain at ff_hot, and the bleeder's share was raised.** With the stack at
    k = 0.33 the mixer's gain at ff_hot, 1.08 V fell from 10.27 to 10.06 dB (I_D 3.4 % lower there). M_GM got
    two more fingers (67) to restore I_D at ff_hot. The share k was then chosen on the schematic mixer with
    four reference stacks (mix at ff_hot and tt, 1.08 V, headroom with 8 seeds at ff_wcs_hot_108, iip3 at
    ss_cold and ff_cold, 1.08 V):

    | reference stack (fingers) | k | gain ff_hot / tt, 1.08 V (dB) | switch margin, worst of 8 seeds (mV) | iip3 ss_cold / ff_cold (dBm) |
    |---|---|---|---|---|
    | 3, 3, 4 | 0.30 | 10.25 / 12.51 | 30 | - |
    | 4, 4, 3 | 0.33 | 10.28 / 12.52 | 42 | -4.28 / -4.20 |
    | 4, 4, 4 | 0.36 | 10.32 / 12.54 | 63 | -4.51 / -4.47 |
    | 5, 5, 4 | 0.41 | 10.37 / 12.57 | 92 | -4.90 / -4.96 |

    The bleeder's share buys both gain (the switches' lower current raises TAIL and M_GM's V_DS) and margin,
    and costs IIP3 (about 0.1 dB per 0.01 of k, the switches' g_m at the current troughs). We took 4, 4, 4
    (k 0.36): 13 mV to spare at the worst seed on the schematic, 0.5 dB of IIP3 spent.
H3. **Restrapping the quad cost 0.2 to 0.3 dB of gain (C1), and R_L took it back.** With every leaf extracted
    after C1, mix at ff_hot, 1.08 V gave 10.10 dB against 10.27 dB before. R_L went up 3 % (4.24 to 4.38 um, 303
    ohm), C_F and C_X 1.5 % narrower (25.1 and 19.8 um) to hold the IF pole: 10.31 dB at ff_hot, 1.08 V and 12.82
    dB at tt. The switch's margin at the crossing, 8 seeds, after all of this: 59 to 102 mV.
C1. **The TAIL-to-IF coupling sat in the switch devices, not in the straps (DR-30).** The extracted core held
    83 fF from TAIL to each IF node. Magic gives 1.64 fF per adjacent drain and source contact strip, and the
    generator's full-height strips with Metal2 on every one put about 78 fF of it inside the switches; moving
    the straps alone to Metal4 (not DRC clean, to measure) left 41 fF. Fix: the switch halves are contacted on
    the middle 40 % of each finger, TAIL leaves the lower ends through via stacks to a Metal3 strap and the
    drains the upper ends to Metal4 straps: 17.5 and 18.0 fF. The fewer contacts add about 0.5 ohm in series
    per switch against its 4.5 ohm (an estimate; the extraction holds no resistance). `make layout` prints the
    two capacitances (layout/coupling.py).
C2. **The generator's partial via coverage is measured on the full finger**, not on the shortened contact, so
    its via stubs came out as islands off the contacts. The stacks are drawn by hand, and because a half's
    diffusion sits 0.095 um off its cell centre depending on where its gate contacts are, the cuts stay in the
    window that both variants share.
C3. **The 83 fF had been raising the gain.** It fed the IF swing back into TAIL, in phase, about +0.3 dB at
    ff_hot (E2 measured it, without a cause). With it gone the extraction's loss in the other leaves showed:
    cg_tt_target fell to 12.39 dB at tt before H2 and H3.
I1. **The LO input's loss was not what the review read (DR-31).** The "0.9 dB" was the drop from a port voltage
    that the input's mismatch pushed up (0.344 V at tt) to the pair's gate (0.305 V); a matched port gives
    0.315 V, so the real loss was 0.3 dB. With the 50 ohm termination straight to VSS and a coupling capacitor
    to the gate (18.75 kohm bias from VIB), the gate drive at tt, 1.08 V (schematic) was 0.295 V with 2 pF,
    0.302 V with 3 pF and 0.305 V with 4 pF, against the gate's 0.3 pF with its Miller part. We took 4 pF: the
    same drive as before, |S11| 0.26 to 0.03, and the buffer's box 40,339 to 22,771 um2.
I2. **No buffer size buys crossing share without swing.** C_LO, the loads, the tail with its load and the pair's
    width all trade the crossing share against the gate swing at 0.2 to 0.55 e-3 per mV. The gate swing must
    not rise (the switch's margin at the trough falls one for one with it), so C_LO was trimmed 0.1 pF to keep
    amp_logp under the old value at every corner and crossing; the crossing share then ends 0 to +0.0014
    above the old one (lobuf_block). 6 pF of coupling would level it for about 3,800 um2 more; not taken.
I3. **The gate bias settles slowly.** R_BP and R_BN (18.75 kohm) with 4 pF give about 77 ns. With the benches'
    zero-phase LO the residue at the pair's gates is 1.2 mV at 6 ns and 0.5 mV at 70 ns; a 15 degree start
    phase cost 0.09 dB of gain at ff_hot, 1.08 V in a scratch copy of the headroom deck. The benches keep the
    zero-phase start; in use the LO runs continuously.
I4. **Magic DRC on the new input**: TopMetal1 spacing (TM1.b) from the LIP/LIN via stacks to the capacitors'
    plates (moved 1 um apart), and a Metal1-to-TopMetal1 stack over R_BP's terminal that overlapped the
    generator's own via1 ("can't abut or partially overlap between subcells"; now beside it, joined on Metal2).
I5. **The headroom bench reads one alignment of LO peak and IF trough**, since the LO is exactly 9 times the
    IF. Removing the old input's 13 to 15 degree phase lead moved sw_vds_ov by -1.4 mV at ff_hot, 1.08 V with
    no change in swing (the old design with its LO delayed 15 degrees reads the same).
D1. **Drawing the bias stacks.** The diode stack sits in the old mirror row around M_SKR (tap, dummy, M_DA,
    M_SKR, M_DB, dummy, tap); the reference stack has a row of its own beside C_G with its gates on a VBG line,
    so that VBG does not share a row with the IREF gates. Magic DRC found M2.b at the VBG via stack (0.05 um
    from a dummy's Metal2) and M3.c1 / V2.c at R_BP's foot once the old VBPD line from M_BN was gone; both
    moved. VBG to VBN in the extraction: 0.013 fF.
N2. **An operating point failed at ss_cold, 1.32 V** (iip3: dynamic and true gmin stepping and source stepping
    failed, then 'Transient op failed, timestep too small' in the replica follower's isolbox D_ISR) once the
    bias stacks were in. Any nodeset near the stacks' inner levels (DM, BC1, BC2) let it converge; the benches
    and the model bench now set them (0.06, 0.12, 0.05 V).
F1. **The follower's output held 85 fF to VDD, and it cost IIP3.** iip3 at ff_cold, 1.08 V with every leaf extracted
    was -5.06 dBm, -4.92 dBm with bmx_sf on its schematic and -4.84 dBm with only that capacitor deleted from the
    extraction (the schematic mixer: -4.65 dBm). The RF and LO ripple on the IF node (about 0.15 V at 0.9 to
    1.9 GHz at the output) drives current through the output's capacitance, which the follower's V_GS turns into
    intermodulation. Cause: as in the quad (C1), the generator's full-height contact strips (0.8 fF per adjacent
    pair, 64 fF over M_SF's 80 fingers), the straps crossing the other net's Metal2 and the interleaved VDD and
    OUT Metal4 columns. Fix: M_SF contacted on the middle 40 % of each finger, each net's half of the contacts
    stacked to its own Metal3 strap, VDD to a Metal3 rail over the well ring, only OUT on Metal4: 23.9 fF, and
    iip3 -4.92 dBm (0.27 dB from the schematic mixer). The fewer cuts add about 0.2 ohm to OUT (a hand count of
    the cuts with the kit's contact and via resistances), -0.005 dB of A_sf.
F2. **The planted coupling fault applied only with fuzz** once the new `sf_cov` line sat in its context next to
    `cac_w`: the line moved up beside M_SF's sizes, and the patch applies with an offset and no fuzz.
M8. **The model's P1dB, a fourth attempt: the RF ripple on the IF nodes (row p1db_agreement).** The rectified
    current's pull on the IF node's mean, the suspected cause, was already in the model, and it reads
    more than the transistors: at tt, -10 dBm the IF nodes' mean is 0.772 V in the model and 0.791 V in the
    circuit (the model bench's circuit run, saved with the IF nodes, on the state of H2 with k 0.36). What the
    tables missed is M_GM's RF current riding on both IF nodes: 207 mV at 1 GHz and 42 mV at 1.9 GHz a side at
    -10 dBm, beside the IF's 283 mV, which deepens the switch's trough and passes through the followers with
    the IF. Fix: z_rf, the IF node's voltage at f_RF and at f_RF + f_LO per ampere of M_GM's RF current (the
    rf run, about 61 ohm at tt), gives the ripple I1 z_rf, added to the LO's at the trough and to the IF
    amplitude at the followers. With the 1 GHz part alone ss_hot still read +1.01 dB; with both, model less
    transistors in the CI run: tt -0.10, ss_cold +0.12, ss_hot +0.78, ff_cold -0.28, ff_hot -0.03 dB. The row is
    met at every corner and left the pending list.
M9. **A P1dB that the tables could not follow took the small-signal figures with it.** With C_AC entered ten
    times too small (the planted fault coupling_cap_slip) the model's trough reached -7.6 mV at ss_cold, below
    the switch table's 0 V start; the bench stopped, cg_model gave no value there, and signoff did not count the
    fault as caught (CI run of commit b173ed5). Sweeping IFP_C from -0.3 V was tried and dropped: the reversed
    switch and the drain junction put ratios up to 9.7 into the table. Fix: the bench gives the model's P1dB as
    none, with the reason, when the tables cannot follow the large signal, and prints the other figures. The
    P1dB rows then fail for want of a figure, and the fault is caught by cg_model (0.99 dB at tt).

## Start-up of the switch replica's loop (row startup)
Runs: `signoff sim signoff/boumix.toml startup` (every corner) and `mix`, every leaf extracted, and copies of
their generated decks run by hand in a scratch folder with one setting changed (S2).

S1. **The switch replica's loop was never shown starting.** In bmx_lobuf, M_RC (gate on V_GB, source on the
    sink M_RS) feeds the PMOS mirror M_P1/M_P2, whose output sets V_GB through the diode M_R and R_X. The loop
    is regenerative, with a return ratio below 1, and it has a zero-current state: with V_GB at 0 V, M_RC is
    off, the mirror carries nothing and only leakage lifts V_GB. No start-up device is there. Cause of the
    miss: every bench started its transient from a DC operating point, which ngspice finds in the on state, no
    bench powered the mixer up, and the architecture's plan held that every bias mirrors IREF. Fix: bench
    startup (benches/startup.sp) ramps the supply from 0 V over 100 us with the reference following it, every
    node at 0 V at the start (no .ic, .nodeset or uic), starts LO and RF 10 us after the ramp, and reads
    mix's gain over mix's window; row startup holds it at every corner. V_GB follows the supply from the
    start of the ramp (0.14 V at VDD = 0.2 V at four corners, 0.18 V at ff_hot; 0.35 to 0.48 V at 0.5 V, least
    at ss_cold), and the gain after the start-up is mix's within 0.006 dB at each corner's own supply (startup
    less mix: tt 12.838 / 12.844, ss_cold 14.390 / 14.396, ss_hot 11.329 / 11.335, ff_cold 13.826 / 13.832,
    ff_hot 10.910 / 10.914 dB; the CI run of commit eaff040 gave the same startup figures, 10.91 dB at worst at
    ff_hot). The row is met, so the circuit is unchanged.
S2. **The solver's step over a 110 us run.** mix holds its step to 5 ps; over 110 us that is 22 million steps.
    With a 1 us limit alone the truncation-error control took about 15 ps steps once the LO ran, and read
    0.06 dB low: 12.782 dB at tt against 12.844 dB, and mix's own deck with the same limit read 12.781 dB
    (its 2.5 ps run, 12.845 dB, shows that 5 ps has converged). Breakpoints every 2.5 ps did not serve: a
    pulse train set them only in its first period, and a repeating PWL source set them all but cut each step
    to 0.45 ps (62 s a run). A tighter truncation error did: trtol 0.25 read 12.835 dB (mix's deck with the
    same setting, 12.835 dB), and trtol 0.1, which the deck keeps, 12.838 dB in 12 s. A sine's delay sets no
    breakpoint: the first run stepped from 109.5 us straight to its end at 110.08 us, across the LO's and RF's
    start, where both sines read 0 (80 ns is a whole number of both periods), so the window held no RF tone.
    The supply's PWL has a corner at the LO's start for it.
