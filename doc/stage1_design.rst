Stage 1 design
==============

Stage 1 is a Sallen-Key band-pass that works on MP against MN. Every element that would
go to ground returns to MN, so the bridge leg on the MN side sits in the common return,
and the leg on the MP side adds to R1. ota1 is the amplifier, and its gain K is set by a
capacitive divider with a long rppd path across the feedback unit for DC, so stage 1 has
unity gain at DC and the divider adds no noise at 210 kHz.

.. list-table:: Values
   :header-rows: 1

   * - Element
     - Value
     - Between
   * - R1
     - 10 kohm rppd, plus the leg and switch off chip (about 5.25 kohm)
     - MP and X
   * - R3
     - 80 kohm rppd
     - X and S1
   * - R2
     - 80 kohm rppd
     - P (ota1's plus input) and MN
   * - C1
     - 8.4 pF at code 0, plus 0.53 pF per LSB
     - X and MN
   * - C2
     - 15.3 pF at code 0, plus 0.96 pF per LSB
     - P and X
   * - divider
     - 4.2 pF over 6 x 4.2 pF (K = 7), 3 Mohm across the top
     - S1, M (ota1's minus input), MN
   * - ota1
     - 49 uA, 9.5 nV/rtHz at 210 kHz and 43 MHz gain-bandwidth at tt (``ota1_open.sp``,
       schematic)
     - P, M, S1

At typical the trimmed centre is 211 kHz with Q = 2.6 and a peak of 32 between S1 and
MN, with the bridge model attached (chain bench at tt in the CI run, schematic).

How the values were found
-------------------------

Noise inside the loop is what decides the values. ota1's noise and that of R2, R3 and the
DC path reach S1 with the positive-feedback boost but without the input network's loss,
so they count at the input divided by the transfer from the source to P. A larger K
raises that transfer, and a smaller R2 lowers its own noise voltage, but both push Q up
and make it follow the bridge legs, which do not track rppd.

We searched on a nodal model of the network (``talmox/stage1.py``) with ideal elements,
a single-pole ota1, both legs and the switches, and the DC path as a ladder of six RC
sections with the kit's substrate capacitance (see the note on the DC path). Each point is
trimmed continuously onto 210 kHz, once at each rppd corner, because after trim the
cap_cmim corner only moves the code. Against transistors the model agrees within 1% on
f0, Q and peak gain with an ideal amplifier in ota1's place, and within 1 nV/rtHz on each
element's share at 210 kHz (noise bench, tt).

``scripts/stage1_search.py`` swept R1 from 8 to 20 kohm, R2 from 60 to 180 kohm, R3 from
45 to 120 kohm, C1/C2 from 0.25 to 1 and K from 4 to 8, with ota1 at 43.5 MHz and
32.5 MHz (27 C and fast_hot) and 12.6 nV/rtHz at fast_hot. Of 118 points with G1 from 24
to 40 and Q from 2.3 to 3.3, 91 kept G1 within 1.5 dB over the rppd corners. The ten with
the lowest noise at 125 C (nodal model, rppd at its low corner):

==== ===== ===== ===== === ==== ==== =================== =================
R1 k R2 k  R3 k  C1/C2 K   G1   Q    G1 at R -10%, +10%  noise, nV/rtHz
==== ===== ===== ===== === ==== ==== =================== =================
10.0 80    80.0  0.41  7   38.6 2.76 +1.24, -0.90        43.7
12.2 109   80.0  0.41  6   36.3 2.68 +1.24, -0.91        44.4
15.0 180   100.0 0.41  6   39.3 2.48 +1.25, -0.91        44.9
12.2 109   64.6  0.41  5   29.2 2.48 +1.18, -0.87        45.1
15.0 180   80.0  0.41  5   33.6 2.48 +1.29, -0.94        45.3
10.0 60    64.6  0.41  8   37.8 2.84 -1.41, +1.36        45.7
12.2 140   120.0 0.55  8   39.2 2.36 +0.97, -0.73        45.7
8.0  60    64.6  0.55  7   33.9 2.84 +1.14, -0.84        45.9
10.0 80    80.0  0.55  7   32.4 2.54 +0.94, -0.71        46.0
10.0 80    64.6  0.55  6   34.3 3.01 +1.26, -0.92        46.4
==== ===== ===== ===== === ==== ==== =================== =================

No point of the search meets 40 nV/rtHz at 125 C. The best is 43.7, and R2 then gives the
largest share (24 nV/rtHz), ahead of ota1. With the rppd and cap_cmim corners taken
together, the points with C1/C2 = 0.41 spread G1 by about +1.5 dB, while C1/C2 = 0.55
stays near +1.2 dB, so we took the ninth row (K = 7), which costs 2.3 nV/rtHz at 125 C
against the first.

The points tried on transistors, in order (schematic, except where the model is named):

.. list-table::
   :header-rows: 1

   * - Point
     - G1 over the R and C corners after trim
     - Noise, nV/rtHz (noise bench)
   * - R1 12.2k, R2 109k, R3 64.6k, C1/C2 0.41, K 5, ota1 41 uA
     - +1.62 / -1.15 dB (bcs / wcs for both)
     - 40.07 at tt (noise bench)
   * - R1 12.2k, R2 109k, R3 80k, C1/C2 0.55, K 6, ota1 49 uA
     - +1.30 / -0.94 dB
     - 39.8 at tt (model)
   * - R1 10k, R2 80k, R3 80k, C1/C2 0.55, K 7, ota1 49 uA
     - +1.22 / -0.90 dB
     - 47.38 at fast_hot (noise bench)

Corners after trim
------------------

``scripts/stage1_corners.py`` runs ``benches/blocks/stage1_ac.sp`` on transistors at every
code and takes the code of largest gain at 210 kHz, as the tester would, at 27 C and
3.3 V (switch 0.24 kohm, as ``modin_ron.sp`` gives at tt). All figures are schematic:

======= ===== ======== ==== ======= ==== ==== ==================
Process rppd  cap_cmim Code f0, kHz Q    G1   G1 against tt, dB
======= ===== ======== ==== ======= ==== ==== ==================
tt      typ   typ      7    211.4   2.60 32.1 +0.00
tt      bcs   typ      10   207.8   2.98 35.9 +0.98
tt      wcs   typ      5    211.7   2.33 29.5 -0.73
tt      typ   bcs      11   208.6   2.61 32.9 +0.22
tt      typ   wcs      4    212.9   2.59 31.4 -0.20
tt      bcs   bcs      14   207.8   3.02 36.9 +1.22
tt      wcs   wcs      3    207.3   2.32 28.9 -0.90
tt      bcs   wcs      7    206.7   2.97 35.1 +0.77
tt      wcs   bcs      9    206.6   2.33 30.2 -0.52
ff      bcs   bcs      14   207.8   3.01 36.9 +1.21
ss      wcs   wcs      3    207.2   2.32 28.9 -0.89
======= ===== ======== ==== ======= ==== ==== ==================

G1 stays within 1.5 dB of typical at every R and C corner. The codes run from 3 to 14,
so one code is left at each end.

Gain at the crossings
---------------------

The sign-off corners pair hot with low R and C and cold with high R and C. The crossings
configuration adds the other pairs, and there the chain at first missed the gain row at
125 C with wcs rppd and cap_cmim. High rppd lowers Q after trim (about -0.9 dB), and from
27 C to 125 C the chain loses another 1.35 dB. About half of that is detuning, because the
centre moves from 207.8 to 197.4 kHz (rppd's temperature coefficient and ota1's bandwidth).
The other half is a loss of Q, because ota1's gain under R3 collapses at 125 C (see the
note on stage 1's gain at 125 C).

The attempts, each run with the chain bench at the crossing corners (schematic, gain at
1 kHz in dB):

.. list-table::
   :header-rows: 1

   * - Change
     - ff, wcs, 125 C, 2.7 V
     - ss, wcs, 125 C, 2.7 V
     - ss, bcs, -40 C, 3.6 V
     - Result
   * - none
     - 37.63
     - 37.97
     - 41.23
     - misses at 125 C
   * - R3 raised by 25%, to lighten ota1's load
     - Q 1.16, G1 15.0 (``stage1_ac.sp``, code 3, against Q 2.30, G1 28.7)
     -
     -
     - the hot loss drops to 0.34 dB, but the filter must be solved again at a far lower
       G1, which the noise row cannot afford
   * - G2 from 1.94 to 2.07 (XRF 626u)
     - 38.20
     - not run
     - 41.80
     - meets by 0.2 dB at both ends and leaves the cause in place
   * - ota1's mirror twice as wide (M3, M4 at w = 16u, ng = 4), on a copy of the project
     - 38.31
     - 38.28
     - 41.22
     - meets, 0.3 dB above the limit
   * - the mirror change and G2 from 1.94 to 2.00 (XRF 582u), on a copy of the project
     - 38.56
     - 38.53
     - 41.47
     - meets by 0.5 dB at both ends

With the mirror change and G2 at 2.00 the sign-off corners gave 40.23 dB at tt, 39.59 dB at
slow_cold and 40.66 dB at fast_hot (chain bench, copy of the project, schematic). The noise
bench at fast_hot read 46.79 nV/rtHz, against 47.38 without the change. ota1's own share
rose from 21.2 to 21.6 nV/rtHz, and the bias block's share fell from 5.4 to 2.0 nV/rtHz.
The least phase margin of ota1's loop over codes 0, 7
and 15 fell by 2 to 7 deg, to 57.5 deg at ss, bcs, -40 C, 3.6 V and 59.7 deg at fast_hot
(loops bench, schematic). The chain at ff, -40 C, 3.6 V had no operating point when these
runs were made and is not in the table.

With modin and ota1 drawn and extracted, and no change above applied, ``signoff run
signoff/crossings.toml`` gave 37.66 and 37.98 dB at 125 C with wcs passives, 41.21 dB at ss,
bcs, -40 C, 3.6 V and 39.01 dB at ff, wcs, -40 C, 3.6 V. Its other rows were met, the least
stage-1 margin being 57.2 deg at ss, bcs, -40 C, 3.6 V.

The last change of the table, the wider mirror with G2 at 2.00, is the one built, and
ota1's layout script was resized with it. In the CI run of 2026-12-24 (modin and ota1
extracted, the rest schematic) the crossings gave 38.60 and 38.55 dB at 125 C with wcs
passives, 41.45 dB at ss, bcs, -40 C, 3.6 V and 39.26 dB at ff, wcs, -40 C, 3.6 V, and the
sign-off corners 40.24, 39.61 and 40.68 dB. The least stage-1 margin is 55.2 deg, at ss,
bcs, -40 C, 3.6 V.

Source resistance
-----------------

Q follows the off-chip part of R1. With the code that trims the 10 kohm bridge at tt,
``stage1_ac.sp`` and ``loops.sp`` give (tt, schematic):

============== ======= ==== ===== =====================
Each leg       f0, kHz Q    G1    ota1 loop phase margin
============== ======= ==== ===== =====================
0 (1 mohm)     322     0.84 17.2  78.9 deg
2.5 kohm       248     1.48 22.4
5 kohm         211     2.60 32.1  63.9 deg
6 kohm         201     3.35 38.8  62.7 deg
7.5 kohm       189     5.34 56.7  61.4 deg
10 kohm        174     25.8 244   see below
============== ======= ==== ===== =====================

Stage 1 is stable with a 0 ohm source, but its Q does not stay near 3 there, and the gain
of the chain would fall by about 5 dB. Above about 12 kohm of bridge resistance Q rises
fast. With 10 kohm legs the loop gain of ota1 dips through unity near 170 kHz, and the
bench reads 43 deg there, so the filter is close to oscillation.

Because Q follows the legs while the trim is set once with 5 kohm legs, a bridge 10% off
its 10 kohm moves both the gain and the centre after trim. ``make source-range TOP=talmox
SOURCE_CORNERS="slow_cold_low_rc slow_hot_high_rc"`` of 2026-12-25 (every drawn cell that
talmox uses extracted, the rest schematic) gives:

================ ==== ========= ================ =========== ====
Corner           Code Each leg  Gain at 1 kHz    Centre, kHz Q
================ ==== ========= ================ =========== ====
slow_cold_low_rc 14   4.5 kohm  40.18 dB         217.8       2.59
slow_cold_low_rc 14   5.5 kohm  42.49 dB         206.8       3.48
slow_hot_high_rc 3    4.5 kohm  38.58 dB         202.6       2.23
slow_hot_high_rc 3    5.5 kohm  38.12 dB         192.9       2.74
================ ==== ========= ================ =========== ====

With 5.5 kohm legs the gain row fails at slow_cold_low_rc and the centre row at
slow_hot_high_rc, so the datasheet specifies talmox for a bridge of 10 kohm Thevenin
resistance alone. The other corners were not run with these legs.

Noise at 125 C
--------------

The noise bench at fast_hot reads 47.4 nV/rtHz for the chosen values (schematic, an
estimate from .noise with first-order folding). Its shares at 210 kHz, input-referred,
are R2 25.8, ota1 21.2, bridge 14.8, R1 14.6, R3 7.9, bias 5.4 and the DC path 4.3 nV/rtHz.
The noise row is therefore open at fast_hot. Within the current budget the search found
no point under 43.7 nV/rtHz at 125 C. The remaining levers are more current in ota1 (the
budget leaves about 5 uA at typical) and a larger K with a faster ota1, and both are for
the next pass.
