stage1_mfb: ota1's loop short of margin at -40 C
================================================

The first multiple-feedback stage 1 (R1 4 kohm, R3 350 kohm) tied C2, R3 and the
trimbank's C2 units straight to ota1's output, as the textbook filter does. Its loop kept
47.4 deg at fast_cold_high_rc and 49.7 deg at slow_cold with the trim at code 15
(``signoff sim signoff/crossings_mfb.toml loops`` and ``signoff sim signoff/talmox_mfb.toml
loops``, ota1 extracted), under the specification's 50 deg. Codes 0 and 7 had 3 to 6 deg
more.

Cause
-----

The network returns most of ota1's output to its minus input above 10 MHz (the Sallen-Key's
capacitive divider returns 1/7), so the loop crosses unity at 33 to 36 MHz cold, where
ota1's own phase has fallen to about -130 deg. The trimmed capacitors add to the load as the
code rises, which makes code 15 the worst.

ota1's nulling resistor was tried first, on a copy of ota1 with both variants' loops decks
at fast_cold_high_rc (schematic). The two stages want it moved in opposite directions:

======== =============================== ===========================
RZ       multiple feedback, least margin Sallen-Key, least margin
======== =============================== ===========================
5 kohm   30.3 deg                        41.3 deg
7 kohm   45.4 deg                        46.6 deg
10 kohm  57.8 deg                        53.8 deg
15 kohm  51.2 deg (as built)             64.0 deg (as built)
20 kohm  35.0 deg                        71.2 deg
30 kohm  13.4 deg                        72.7 deg
======== =============================== ===========================

At 10 kohm neither keeps the few degrees that the extraction takes away, so ota1 stays as
the Sallen-Key needs it. A capacitor from M to MN, which lowers the feedback at high
frequency, lowered the margin further (36 to 40 deg at slow_cold_low_rc with 2 to 6 pF), and
so did 30% more current in ota1's output stage by only 0.8 deg.

Fix
---

An rppd resistor (XRO) now sits between ota1's output and the node that C2, R3 and the
trimbank's C2 units share. Above a few MHz it isolates the capacitive load. On the first
stage 1 at fast_cold_high_rc (schematic) the least margin went from 51.2 deg with no
resistor to 53.4, 55.3, 58.7, 61.5, 63.8 and 67.6 deg with 1, 2, 4, 6, 8 and 12 kohm.

Stage 2 first read ota1's output. There the resistor added its own lead to the band-pass
(4% of gain and 7 deg at 210 kHz, more at high frequency), which the trim and the model had
to carry. Stage 2 now reads the network's node itself, which is S1, and the loop is opened
behind the resistor.

When R1 was raised to 8 kohm for the source range (see the stage-1 design note of the
variant), the margin at slow_cold_low_rc fell back to 52.7 deg with 8 kohm of isolation
(ota1 extracted), and a larger resistor bought little there (54.0 to 56.5 deg for 8 to
20 kohm, schematic). The higher impedances of the whole network cost margin, so R1 went to
6 kohm and the isolation to 12 kohm. In the CI run of 2026-12-25 the loops bench gives at
least 57.1 deg over the crossings (slow_cold_low_rc) and 59.3 deg over the sign-off corners
(fast_hot), ota1 extracted. With the resistor left at the rppd default of about 0.4 kohm
(the planted fault ``stage1_mfb_isolation_default_size``) the schematic keeps 49.0 deg at
fast_cold_high_rc and 50.7 deg at slow_cold. Since the 2 pF from MN to VSS (note on ota1's
loop with larger bridge legs) the drawn network without the resistor keeps 57.1 deg at
slow_cold and 61.0 deg at fast_hot, so the resistor now buys margin rather than the row.
