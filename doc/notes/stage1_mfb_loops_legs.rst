stage1_mfb: ota1's loop lost its margin with larger bridge legs
==================================================================

The variant's stage 1 kept 57.1 deg with the specified bridge (5 kohm legs), but the margin
fell as the legs grew. A bridge whose sensor arm drifts to three times its partner presents
legs near 7.5 kohm, and twice the specified source (10 kohm legs) took ota1's loop under
50 deg at five of the nine corners, the hot ones with low R and C worst. The table is
``make loops-legs`` on the built circuit before the fix (modin and ota1 extracted, the rest
schematic), least margin of the three loops over the nine corners, stage 1 taken over trim
codes 0, 7 and 15. Stage 1 is the least but where stage 2 is named.

========== ========== ==========================
Legs, kohm Least, deg At
========== ========== ==========================
0          66.8       slow_cold_low_rc (stage 2)
5          57.1       slow_cold_low_rc
7.5        50.4       slow_cold_low_rc
10         45.7       slow_hot_low_rc
15         38.7       slow_hot_low_rc
25         32.3       slow_hot_low_rc
========== ========== ==========================

Cause
-----

ota1's plus input sits on MN, and nothing else holds MN. Its only path to AC ground is the
bridge leg and the switch. Near the loop's 15 MHz crossover the input pair's gate
capacitance couples M through the tail to MN, so MN follows part of M and the differential
input falls behind M. That adds a pole at about 1/(pi R_leg C_gs), which comes down into
the crossover as the leg grows.

Scratch runs of the loops deck with the legs at 10 kohm (a copy of the netlists with an
ideal capacitor added, schematic) showed it. At slow_cold_low_rc the least margin was
48.2 deg as built, 62.2 deg with 2 pF from MN to VSS and 45.6 deg with 2 pF from MP to VSS
instead, so MN alone carries it. Over the nine corners, with the capacitor on MN:

============ =============== ================
MN capacitor Least at 5 kohm Least at 10 kohm
============ =============== ================
none         57.8            46.4
1 pF         60.8            54.9
2 pF         63.2            58.1
3 pF         64.6            58.8
5 pF         65.8            58.6
============ =============== ================

Fix
---

A 2 pF cap_cmim from MN to VSS in the stage-1 network (XCMN, top plate on MN). It holds MN
at the crossover, and with the 5 kohm leg its corner sits near 14 MHz, far above the carrier,
so the band-pass and the MN feedthrough keep their values at 210 kHz. More capacitance gains
little. With it, ``make loops-legs`` (same netlists):

========== ========== ==========================
Legs, kohm Least, deg At
========== ========== ==========================
0          66.8       slow_cold_low_rc (stage 2)
5          62.5       slow_hot_low_rc
10         56.8       slow_hot_low_rc
15         53.1       slow_hot_low_rc
20         50.2       slow_hot_low_rc
25         47.9       slow_hot_low_rc
========== ========== ==========================

Every loop keeps 50 deg at every corner with legs from 0 to 20 kohm.

With every cell drawn and extracted the same run gives less, because the drawn network puts
its plates' capacitance on X, M and FB (254, 132 and 117 fF at code 0 against the
schematic's 30, 53 and 53 fF):

========== ========== ==========================
Legs, kohm Least, deg At
========== ========== ==========================
0          61.4       slow_cold_low_rc (stage 2)
5          57.4       slow_hot_low_rc
10         50.7       slow_hot_low_rc
12.5       48.7       slow_hot_low_rc
20         44.1       slow_hot_low_rc
========== ========== ==========================

Every loop of the drawn variant keeps 50 deg at every corner with legs from 0 to 10 kohm,
twice the specified source. The datasheet's source range gives this figure.

The other rows were run with the capacitor by ``signoff sim`` of the chain, noise, supply and
loops benches on the talmox_mfb and crossings_mfb configurations (modin and ota1 extracted,
the rest schematic), against the clean-clone CI run before it. Over the nine corners gain_1k
moved by at most 0.04 dB (least 39.07 dB at slow_hot_low_rc), bp_centre by at most 0.05 kHz,
and noise by at most 0.17 nV/rtHz (most 31.97 nV/rtHz at slow_hot_low_rc). pm_stage1 with
the specified bridge rose from 57.1 to 62.5 deg at its worst corner. The offset, model and
yield rows were left to the next whole run.
