Noise with the Sallen-Key stage 1, attempt 2: the searched point, built and extracted
======================================================================================

The nodal search of ``scripts/stage1_search.py`` (R1 8 to 20 kohm, R2 60 to 180 kohm, R3
45 to 120 kohm, C1/C2 0.25 to 1, K 4 to 8, ota1 at 43.5 and 32.5 MHz) found no point under
43.7 nV/rtHz at 125 C among the 91 that keep G1 within 1.5 dB over the rppd corners. We
built its ninth point, R1 10 kohm, R2 80 kohm, R3 80 kohm, C1/C2 0.55 and K 7 with ota1 at
49 uA and a 1 um pair, because it holds G1 closer over the R and C corners than the
quietest one.

.. list-table::
   :header-rows: 1

   * - Run
     - View
     - Noise at fast_hot, nV/rtHz
   * - noise bench, as first built
     - schematic
     - 47.38
   * - noise bench, with ota1's mirror twice as wide and G2 at 2.00
     - schematic, on a copy of the project
     - 46.79
   * - ``signoff run signoff/talmox.toml``, CI run of 2026-12-24
     - modin and ota1 extracted, the rest schematic
     - 46.85 (tt 39.35, slow_cold 34.88)

The shares at 210 kHz in the CI run are R2 25.8, ota1 21.8, bridge and switches 15.2, R1
14.5, R3 8.0 and the divider's DC path 4.3 nV/rtHz, and the fundamental alone folds to
46.78, so the harmonics are not the cause. The row is missed at fast_hot only. The search
and the attempts on transistors are in the stage-1 design note (sections "How the values
were found" and "Noise at 125 C").
