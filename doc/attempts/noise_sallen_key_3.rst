Noise with the Sallen-Key stage 1, attempt 3: the levers ranked by the model
============================================================================

With the built point at 46.85 nV/rtHz at fast_hot, the shares at 210 kHz had to fall from
41.0 to 35.0 nV/rtHz. ``python3 scripts/noise_levers.py`` (run of 2026-12-24, the nodal
model anchored to the noise bench at fast_hot) moved R1, R2, R3 and K alone and together,
and tried the small levers. Each change keeps the trim range and sets stage 2 again, and
counts as kept only when the chain gain stays within 38 to 42 dB at the seven corners of the
sign-off and crossings configurations.

.. list-table::
   :header-rows: 1

   * - Change
     - Noise at fast_hot, nV/rtHz (model)
     - Why it does not close the row
   * - best joint Sallen-Key that keeps ota1's load: R1 10k, R2 130k, R3 80k, C1/C2 0.55, K 6
     - 44.17
     - over the limit
   * - best joint Sallen-Key with any load: R1 6k, R2 130k, R3 50k, C1/C2 0.41, K 5
     - 39.20
     - Q 1.46 and G1 20.6, R3 at the grid's edge, 56 kohm on ota1 (80 kohm already cost its
       gain at 125 C) and a chain gain of 41.93 dB at slow_cold_low_rc
   * - band limit ahead of the demodulator, VBP1 filter and ota1 at 53 uA, together
     - 46.24
     - over the limit
   * - R1 -20%
     - 44.33
     - over the limit
   * - R2 +20%, R3 +20% or K 6, each alone
     - 46.36 to 47.54
     - over the limit, and R2 +20% leaves the gain row

In the Sallen-Key, R2, R3 and ota1 sit inside the positive-feedback loop that makes Q, so
their noise is boosted with the signal's Q but not with its input loss. Every step that
holds Q near 3 raises C1/C2, which raises ota1's noise gain and R2's share, and the quiet
direction ends at a Q near 1.5. Within the 70 uA supply current the row is therefore out
of reach for this stage at Q near 3. The full ranking is in the noise levers note.
