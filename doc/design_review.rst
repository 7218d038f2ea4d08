BOUMIX: cases of the second review of the plan
==============================================

The second review read the plan and the specification without simulating. The cases below held
for the plan; each was taken to the shortest run that shows it. Figures are from the schematic, in
the first-cut run ``signoff run signoff/boumix.toml`` (2026-12-24).

1. The model-agreement row would pass a model that reads low
-------------------------------------------------------------

The locked row bounds cg_error_db by a maximum of 1 dB only. Read as model minus circuit, a model
4 dB low would pass. The model is not built yet, so the case is met in its description: cg_error_db
is the absolute difference in dB between the model's gain and the whole circuit's gain with the
extracted core at the same corner, tested with errors of both signs. State: not built yet; the
rule stands in the pending rows model and model_agreement.

2. The IF node swings twice its budget, so headroom and gain conflict
---------------------------------------------------------------------

The switches steer all of I_D, so each load carries the LO fundamental; the IF pole passes about a
quarter of it at 900 MHz, and the two IIP3 tones add more. The run confirms it: the peak swing on
IFP_C is 0.20 V at tt in the mix bench (0.23 V of 900 MHz on the differential output) and 0.26 V
with both tones in the iip3 bench, against the 0.10 V of the plan's split. At tt the headroom still
holds (switch V_DS - V_ov 0.057 V, M_GM V_DS - V_dsat 0.052 V); at the slow corners it does not
(ss_hot 0.012 V and -0.035 V; ss_cold 0.040 V and -0.001 V). The load drop was not cut, so the gain did
not fall as the case feared: 9.98 dB at ff_hot, 9.85 dB at ss_hot on the schematic. State: still
open and listed: the project's rows headroom_switch and headroom_gm hold the figures at every
corner, pending the re-split of 1.08 V (R_L, IF pole and gm/I_D together) in the corners issue.
