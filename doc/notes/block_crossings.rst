Block testbenches at the crossings
==================================

The sign-off corners pair slow devices with cold, low supply and high R and C, and fast
devices with hot, high supply and low R and C. We ran the shortest testbench of every block
once at the crossings that these pairs leave out, outside CI. Every figure below is from
the schematic, run as

``python3 scripts/sim.py benches/blocks/DECK.sp --corner tt --process P --res R --cap R --temp T --vdd V``

with rppd and cap_cmim at the same corner. These runs were made before ota1's mirror was widened for the
gain at 125 C (see the note on stage 1's gain at 125 C). ``stage1_ac.sp`` also takes the code that the
trim finds for that process and passive corner at 27 C and 3.3 V, and the switch
resistance that ``modin_ron.sp`` gives at the same crossing (``--param code=N --param
rswitch=R``).

============= ======= ============== ===== =====
Run           Process rppd, cap_cmim Temp  VDD
============= ======= ============== ===== =====
tt            tt      typ            27 C  3.3 V
slow, cold    ss      wcs            -40 C 2.7 V
fast, hot     ff      bcs            125 C 2.7 V
ff, wcs, hot  ff      wcs            125 C 2.7 V
ff, wcs, cold ff      wcs            -40 C 3.6 V
ss, bcs, cold ss      bcs            -40 C 3.6 V
ss, bcs, hot  ss      bcs            125 C 2.7 V
============= ======= ============== ===== =====

Modulator and amplifiers
------------------------

The gain-bandwidth of ota1 is its gain at 1 MHz times 1 MHz, and its noise is taken at
210 kHz. A star marks a figure from a copy of the deck with the latch started in phase P1
(see the last section).

============= ============== ======= ================ ============= =================== ============= ================
Run           modin Ron, ohm Gap, ns ota1 DC gain, dB ota1 GBW, MHz ota1 noise, nV/rtHz ota2 GBW, MHz ota2 margin, deg
============= ============== ======= ================ ============= =================== ============= ================
tt            235            3.70    96.7             43.5          9.45                7.46          72.8
slow, cold    386            4.19    100.0            48.3          7.56                9.32          79.8
fast, hot     410            5.73    75.9             32.5          12.64               5.88          64.1
ff, wcs, hot  410            5.73    75.9             27.0          12.64               5.24          75.8
ff, wcs, cold 136 *          2.54    100.5            50.1          7.35                10.07         80.3
ss, bcs, cold 178 *          2.97    100.9            58.9          7.55                9.60          66.5
ss, bcs, hot  610            6.61    82.6             34.1          12.83               5.66          63.5
============= ============== ======= ================ ============= =================== ============= ================

The switches stay inside their 0.7 kohm budget, the worst being ss, 125 C, 2.7 V, and the
non-overlap gap stays above 2.5 ns. ota1's low-frequency gain falls by 25 dB from cold to
hot at ff. Under stage 1's resistive load that costs Q and gain at 125 C (see the note on
stage 1's gain at 125 C).

Stage 1, stage 2 and the inverter
---------------------------------

============= ==== ======= ==== ==== ===== =================== =================== ====================
Run           Code f0, kHz Q    G1   G2    stage 2 margin, deg inverter phase, deg inverter margin, deg
============= ==== ======= ==== ==== ===== =================== =================== ====================
tt            7    211.5   2.59 32.1 1.937 73.7                -3.02               78.8
slow, cold    3    209.2   2.41 29.9 1.938 75.7                -2.73               85.5
fast, hot     14   198.4   2.84 33.7 1.936 72.0                -3.61               72.5
ff, wcs, hot  3    197.4   2.25 27.1 1.937 76.6                -4.29               79.2
ff, wcs, cold 3    211.6   2.31 29.1 1.938 75.6                -2.60               86.6
ss, bcs, cold 14   211.7   3.00 37.0 1.936 69.3                -2.27               76.7
ss, bcs, hot  14   197.3   3.16 37.2 1.936 72.2                -3.74               72.2
============= ==== ======= ==== ==== ===== =================== =================== ====================

The trimmed centre stays within 6.5% of 210 kHz (ss, wcs, 125 C, 2.7 V with the 610 ohm
switch gives 196.3 kHz), inside the specification's 8%. Stage 2 and the inverter hold
their gain and phase, and every loop keeps more than 60 deg.

Demodulator, low-pass and bias
------------------------------

============= ============== =============== ====================== ============== =============
Run           demod Ron, ohm lpf corner, kHz lpf droop at 5 kHz, dB bias units, uA VCM error, uV
============= ============== =============== ====================== ============== =============
tt            1586           10.07           0.95                   1.005 to 1.019 5.1
slow, cold    3472 *         8.44            1.30                   1.003 to 1.017 5.1
fast, hot     2385           12.07           0.68                   1.007 to 1.022 5.1
ff, wcs, hot  2385           8.19            1.37                   1.007 to 1.022 5.1
ff, wcs, cold 864            8.46            1.29                   1.006 to 1.021 5.1
ss, bcs, cold 1286 *         12.48           0.64                   1.003 to 1.017 5.1
ss, bcs, hot  3792           12.04           0.69                   1.005 to 1.018 5.1
============= ============== =============== ====================== ============== =============

The bias figures cover 2.7, 3.3 and 3.6 V at each run. The low-pass corner follows rppd
and cap_cmim from 8.2 to 12.5 kHz, and its droop at 5 kHz stays under 1.4 dB.

Held-clock operating points at -40 C
------------------------------------

``modin_ron.sp`` and ``demod_ron.sp`` hold the clock static. At -40 C with 3.6 V (ff with
wcs, ss with bcs), and for ``demod_ron.sp`` also at ss, wcs, -40 C, 2.7 V, ngspice failed
gmin and source stepping on modin's latch and fell back to a transient operating point.
The figures read then were wrong (modin Ron of -676 and 750 ohm, demod Ron of 6.0 kohm),
the phase check of ``modin_ron.sp`` let them through, and ``demod_ron.sp`` stopped with
'timestep too small' at ss, bcs, -40 C, 3.6 V. The starred figures come from copies of the
two decks with a nodeset that starts the latch in phase P1, as the chain's decks do. Each
of those runs found its operating point without the fallback, so the blocks work there
and the two decks need the same nodeset.
