Stage 1 of the multiple-feedback variant
========================================

``talmox_mfb`` replaces the Sallen-Key with an inverting multiple-feedback band-pass around
the same ota1. The input resistor R1 runs from MP to node X, and the bridge leg and switch
add to it off chip, as in the Sallen-Key. C1 runs from X to ota1's minus input M, C2 from X
to S1, and R3 closes the loop from S1 back to M. ota1's plus input sits on MN, so the filter
still works on MP against MN, and S1 = MN + H (MP - MN) with H = -G1 at the centre. ota1
drives S1 through a 12 kohm isolation resistor (XRO), and stage 2 reads S1.

For ideal elements, with R1t the on-chip R1 plus leg and switch,

    f0 = 1 / (2 pi sqrt(R1t R3 C1 C2)),  Q = sqrt(R3/R1t) sqrt(C1 C2) / (C1 + C2),
    G1 = R3 C1 / (R1t (C1 + C2))

There is no positive feedback, so nothing boosts the noise of the elements inside the loop.
R3's noise referred to the input is sqrt(4kT R1t) sqrt(C2/C1) sqrt(1 + 1/Q^2), which does
not grow with R3, and ota1's noise reaches the input about 1.1 times over in the nodal
model, against 1.75 times in the Sallen-Key.

.. list-table:: Values
   :header-rows: 1

   * - Element
     - Value
     - Between
   * - R1
     - 6 kohm rppd, plus the leg and switch off chip (about 5.25 kohm)
     - MP and X
   * - C1
     - 10.11 pF at code 0, plus 0.634 pF per LSB
     - X and M
   * - C2
     - 5.54 pF at code 0, plus 0.349 pF per LSB
     - X and S1
   * - R3
     - 425 kohm rppd, drawn as 16 units
     - M and S1
   * - XRO
     - 12 kohm rppd
     - ota1's output and S1
   * - CMN
     - 2.0 pF cap_cmim
     - MN and VSS
   * - ota1
     - the Sallen-Key's cell, unchanged
     - MN (plus), M (minus)
   * - stage 2
     - G2 = 2.625 (RF and RG as 13 and 8 units of 72.6 um)
     -

How the values were found
-------------------------

C1/C2 is the trimbank's unit ratio (1.82), so every bit moves both capacitors by the same
fraction and Q and G1 stay put over the code. The bank is the Sallen-Key's cell with its
unit sizes as parameters, each unit 6.3% of its capacitor at code 0 as in the Sallen-Key.
R3 follows R1t to hold Q near 3, and the capacitors are placed so that the typical part
trims to code 7. ``stage1_mfb_ac.sp`` at tt with a 0.24 kohm switch gives (schematic):

==== ======= ==== =====
Code f0, kHz Q    G1
==== ======= ==== =====
0    299.8   3.13 25.3
7    210.1   3.06 25.0
15   156.5   3.02 24.8
==== ======= ==== =====

R1 is the one free choice. More of R1t on chip makes the gain follow the bridge less, and
costs noise. ``scripts/stage1_mfb_search.py`` ranks it on the nodal model (every design
placed at the same code, anchored to the Sallen-Key's noise bench at fast_hot):

======== ======== ==================== =========== ================================== ==================================
R1, kohm R3, kohm C1, C2 at code 0, pF G1, Q at tt noise at fast_hot, nV/rtHz (model) legs 4.5, 5.5 kohm at fast_hot, dB
======== ======== ==================== =========== ================================== ==================================
4        349      12.03, 6.59          26.6, 3.06  28.2                               +0.67, -0.97
6        425      9.87, 5.41           26.2, 3.02  29.7                               +0.59, -0.79
8        501      8.36, 4.58           25.9, 3.02  31.1                               +0.52, -0.67
10       576      7.26, 3.98           25.7, 3.02  32.5                               +0.47, -0.59
======== ======== ==================== =========== ================================== ==================================

4 kohm lost the gain row with 5.5 kohm legs at slow_hot_low_rc, and 8 kohm cost ota1's loop
its margin at slow_cold_low_rc (see the notes on the gain row with a bridge 10% high and on
ota1's loop at -40 C), so 6 kohm is built.

ota1's loop
-----------

The network returns most of ota1's output to its minus input above 10 MHz, so the loop
crosses unity at 15 to 25 MHz, against about 6 MHz in the Sallen-Key. ota1's nulling
resistor would have to move in opposite directions for the two stages, so ota1 is left as
it is and XRO isolates the trimmed capacitors from its output. The loop is opened behind
XRO, and stage 2 reads the network's own node, so the resistor adds no lead to the signal.
The note on ota1's loop at -40 C has the runs.

Corners after trim
------------------

Each corner is trimmed at 27 C and 3.3 V with its own process and passives, as the tester
does it, and then run at its own temperature and supply. The chain bench at every corner
of the talmox_mfb and crossings_mfb configurations (CI run of 2026-12-25 on a clean clone
of commit 144a918, modin and ota1 extracted, the rest schematic):

================= ==== ======= ==== ===== ============
Corner            Code f0, kHz Q    G1    gain_1k, dB
================= ==== ======= ==== ===== ============
tt                7    210.2   3.05 24.9  40.61
slow_cold         3    215.7   3.08 25.5  40.68
fast_hot          12   203.5   3.01 23.9  39.84
fast_hot_high_rc  3    208.1   3.18 26.2  40.84
slow_hot_high_rc  3    206.5   3.16 25.8  40.57
slow_cold_low_rc  12   210.8   2.94 23.5  40.16
slow_hot_low_rc   12   200.4   2.95 23.1  39.11
fast_hot_low_rc   12   202.1   2.98 23.6  39.51
fast_cold_high_rc 3    218.0   3.11 26.0  40.66
================= ==== ======= ==== ===== ============

G1 follows R3/R1t, and R1t is half bridge leg, so G1 falls with rppd and the gain is lowest
hot with bcs passives at 2.7 V (review V2). The spread is 39.11 to 40.84 dB, and G2 = 2.62
puts its middle at 40.0 dB. The centre lies within 4.6% of 210 kHz everywhere, lowest at
slow_hot_low_rc. ota1's loop keeps at least 57.1 deg over codes 0, 7 and 15
(slow_cold_low_rc), and the model's 1 kHz gain lies within 0.06 dB of the chain's at the
three sign-off corners.

Source resistance
-----------------

The filter has no positive feedback, so the legs set its gain and centre, not its
stability. The part is trimmed with the tester's 5 kohm legs and then run with legs 10%
off, on the corners at the two ends of the gain's spread and the hot and cold ones between
(``make source-range TOP=talmox_mfb``, run of 2026-12-25, modin and ota1 extracted, the
rest schematic):

================= ==== ========================== ==========================
Corner            Code 4.5 kohm legs              5.5 kohm legs
                       gain_1k, f0                gain_1k, f0
================= ==== ========================== ==========================
slow_hot_low_rc   12   40.06 dB, 204.9 kHz        38.06 dB, 196.3 kHz
fast_hot          12   40.64 dB, 208.2 kHz        38.87 dB, 199.2 kHz
slow_cold_low_rc  12   40.40 dB, 215.8 kHz        39.62 dB, 206.1 kHz
fast_hot_high_rc  3    41.37 dB, 212.2 kHz        40.11 dB, 204.2 kHz
fast_cold_high_rc 3    40.46 dB, 222.6 kHz        40.58 dB, 213.6 kHz
================= ==== ========================== ==========================

The gain row holds from 4.5 to 5.5 kohm a leg at every corner run, with 0.06 dB to spare at
slow_hot_low_rc. These runs predate CMN and G2 = 2.625. At fast_cold_high_rc the centre sits 6% high with 4.5 kohm legs, so the
gain falls there on both sides of 5 kohm. With a 0 ohm source (1 mohm legs) at tt and code
7, ``stage1_mfb_ac.sp`` gives f0 277 kHz, Q 4.38 and G1 47 (schematic), and ota1's loop
keeps 86.2 deg over codes 0, 7 and 15 (``make loops-zero-source TOP=talmox_mfb``,
schematic). The chain's gain against the legs at tt is in the datasheet.

ota1's loop does depend on the legs, through MN. Its plus input sits behind the leg and the
switch, and near the 15 MHz crossover the input pair's gate capacitance drags MN after M. As
first built, the loop fell under 50 deg with legs above 7.5 kohm, so CMN (2 pF from MN to
VSS) now holds MN there. Every loop then keeps 50 deg at every corner and crossing with legs
from 0 to 20 kohm with the network's schematic, and from 0 to 10 kohm with every cell drawn
and extracted (note on ota1's loop with larger bridge legs, ``make loops-legs``).

The trim steps are 6.3% of each capacitor, as in the Sallen-Key, and half a step is about
2.6% of f0 at the high-RC corners, which trim to codes 3 and 4. Two mixed corners that no
configuration holds were run as well, with the chain bench on a header of their own
(bcs rppd, wcs cap_cmim, 125 C, 2.7 V, modin and ota1 extracted): ss trims to code 6 and
lands at 207.8 kHz and 39.86 dB, and ff trims to code 7 and lands at 200.6 kHz and
39.18 dB.

Noise
-----

The noise bench (same CI run, an estimate from .noise with first-order folding) reads 24.81
nV/rtHz at tt, 22.05 at slow_cold and 30.16 at fast_hot, and 31.80 at worst over the
crossings (slow_hot_low_rc), against the Sallen-Key's 46.85 at fast_hot and 52.15 at
slow_hot_high_rc. The shares at 210 kHz, input-referred:

================ ====== ===== ===== ===== ======= ====
Corner           bridge ota1  R3    R1    stage 2 XRO
================ ====== ===== ===== ===== ======= ====
tt               12.88  10.27 10.59 9.73  2.97    0.07
fast_hot         14.83  13.55 11.65 10.72 3.78    0.09
slow_hot_low_rc  14.83  13.92 11.68 10.72 4.06    0.09
slow_hot_high_rc 14.83  13.97 12.67 11.87 3.71    0.13
================ ====== ===== ===== ===== ======= ====

Four shares of about the same size lead, and none of them is boosted with Q. XRO sits inside
ota1's loop and adds almost nothing at S1. The model folds 29.42 nV/rtHz at fast_hot
(stage 1 alone, without the later blocks).

As drawn
--------

The network is drawn as one cell (``stage1_mfb_network``) with the 2 pF on MN, and every
other cell of the variant is drawn too. In the clean-clone CI run of 2026-12-25, all of
them extracted, the chain's gain at 1 kHz lies between 39.52 and 40.95 dB over the three
corners and six crossings, the centre between 201.4 and 217.5 kHz, and the noise at most
31.89 nV/rtHz (slow_hot_high_rc). ota1's loop keeps at least 57.36 deg (slow_hot_low_rc).
The drawn network's plate capacitance lowers the typical centre by about 0.4%, and the ss
corners with low R and C now trim one code lower than before. The rows before and after are
compared in the note on the rows with the whole core drawn.
