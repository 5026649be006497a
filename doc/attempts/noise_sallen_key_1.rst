Noise with the Sallen-Key stage 1, attempt 1: the first point
=============================================================

The first stage 1 on transistors took the plan's starting region of the nodal search:
R1 12.2 kohm on chip, R2 109 kohm, R3 64.6 kohm, C1/C2 0.41 and a capacitive K of 5, with
ota1 at 41 uA and a 1.5 um input pair.

.. list-table::
   :header-rows: 1

   * - Run
     - View
     - Figure
   * - noise bench at tt
     - schematic
     - 40.07 nV/rtHz, over the limit of 40 at the typical corner already
   * - ``ota1_open.sp`` at tt and fast_hot
     - schematic
     - 33 MHz and 26.8 MHz of gain-bandwidth, under the 30 MHz that K = 5 needs at fast_hot
   * - ``stage1_corners.py`` over the rppd and cap_cmim corners after trim
     - schematic
     - G1 +1.62 / -1.15 dB from typical

ota1 was the second share after R2. Lowering its Miller capacitor did not help, because
the output stage's pole with its 2 pF load set the unity crossing. A quarter of each input
device's noise power at 210 kHz was gate-induced noise, which grows with gate area, so the
next attempt moved the pair to L = 1 um and the tail from 30 to 38 units (49 uA). The
figures are from the runs named in the stage-1 design note (section "How the values were
found") and in the note on ota1's bandwidth and noise.
