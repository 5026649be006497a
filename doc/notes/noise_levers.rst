Noise at 125 C: the levers ranked, and the folding check
========================================================

The noise row is missed at fast_hot only. The noise bench reads 46.85 nV/rtHz there, and
the shares at 210 kHz add to 40.98 nV/rtHz. At the bench's present ratio of 1.143 between
the two, the shares must fall to 35.0 for the row to be met (36.0 in the design review,
which took the ratio as 1.11). In the Sallen-Key every resistor and ota1 sit inside the
positive-feedback loop, and R2 and ota1 together give 34 of the 41 nV/rtHz. Moving R1, R2,
R3 and K within the gain row does not get there. A multiple-feedback band-pass with the
bridge legs in its input resistor does, in the nodal model, at 28.0 nV/rtHz. The circuit
is not changed here. The figures below are predictions, and each one says where it comes
from.

The folding check at the end confirms the bench's estimate for a source at the input to
within 2.4% on the same noise path.

The nodal model against the benches
------------------------------------

``scripts/noise_levers.py`` takes stage 1's nodal model (``talmox/stage1.py``) to every
corner of the sign-off and crossings configurations. Each corner is trimmed at 27 C and
3.3 V, as the tester does it, by peaking the in-phase output after the later blocks'
phase. The design is then taken to the corner's temperature, with rppd's 170 ppm/K on the
element values. ota1 is a single pole fitted to its own gain in place at 210 kHz at each
corner and at each trim condition, and the later phase is that of S2 - S2B against S1
(chain held in phase 1, modin and ota1 extracted, the rest schematic). ota1's noise comes
from ``ota1_open.sp`` and the switch from ``modin_ron.sp`` (schematic, typical rppd and
cap_cmim) at the same process, temperature and supply.

Held in phase 1, in place:

================= ===================== ================== ==================
Corner            ota1 S1/(P - M)       later phase, deg   switch, ohm
================= ===================== ================== ==================
tt                193.8 at -90.4 deg    -1.7               235
slow_cold         215.6 at -90.3 deg    -1.6               386
fast_hot          158.5 at -88.2 deg    -2.2               251
fast_hot_high_rc  131.4 at -89.5 deg    -4.0               410
slow_hot_high_rc  129.8 at -90.8 deg    -4.2               610
slow_cold_low_rc  261.7 at -90.1 deg    -0.1               178
fast_cold_high_rc 225.8 at -90.0 deg    -1.4               136
================= ===================== ================== ==================

The built stage 1 at the code that each corner's trim found, against the chain bench
(signoff runs of the talmox and crossings configurations, the figures of the CI run of
2026-12-24, modin and ota1 extracted):

================= ==== ============== ============= ==============
Corner            Code f0, kHz        Q             G1
                       bench / model  bench / model bench / model
================= ==== ============== ============= ==============
tt                7    212.0 / 213.1  2.59 / 2.60   32.1 / 32.3
slow_cold         3    209.6 / 210.9  2.40 / 2.43   29.9 / 30.3
fast_hot          14   202.0 / 203.6  2.92 / 2.94   35.5 / 35.9
fast_hot_high_rc  3    199.7 / 201.2  2.35 / 2.40   28.8 / 29.4
slow_hot_high_rc  3    197.6 / 198.9  2.46 / 2.50   29.8 / 30.4
slow_cold_low_rc  14   212.0 / 213.5  2.98 / 2.98   36.8 / 36.9
fast_cold_high_rc 3    212.8 / 214.3  2.28 / 2.30   28.9 / 29.2
================= ==== ============== ============= ==============

The model sits 0.5 to 0.8% high on f0, within 0.05 on Q and within 2.1% on G1. Its shares
at fast_hot against the noise bench (``signoff sim signoff/talmox.toml noise --corner
fast_hot``, modin and ota1 extracted, the same figures as the CI run):

==================== =========== =====
Share at 210 kHz     noise bench model
==================== =========== =====
R2                   25.81       25.77
ota1                 21.81       22.40
bridge and switches  15.20       15.20
R1                   14.53       14.49
R3                   8.03        8.06
DC path              4.31        4.30
all, at 210 kHz      40.98       41.26
folded, input        46.85       46.67
==================== =========== =====

The bench's bridge share (14.83) and modin's (3.34) are the legs and the switches, which
the model carries together. ota1's share is 0.6 nV/rtHz high because the model takes the
schematic's 12.79 nV/rtHz. The figures for ota1 and the bias block in the architecture's
section "As built, and what the first review of it found" (21.2 and 5.4) predate the
wider mirror. The bench now reads 21.81 and 1.65. The later blocks (stage 2, the
inverter, bias, trimbank) add 3.50 nV/rtHz at 210 kHz, and the model refers them through
each design's own gain, since stage 2 is set again to hold 40 dB.

The model folds the odd harmonics of stage 1's own noise and divides by the in-phase part
of the signal. Each design's noise below is the bench's 46.85 scaled by the model's ratio
of that design to the built one.

The levers
----------

Each change is placed so that the typical trim needs the built capacitor factor, so the
code range stays where it is. The chain gain at each of the seven corners is the CI
figure plus the model's change of the demodulated G1 at that corner, less the change at
tt (stage 2 set again). A change is kept when all seven stay within 38 to 42 dB. "C1/C2
for Q" rows change the ratio as well, to bring Q back to the built 2.58. The steps that
cannot reach it with C1/C2 from 0.1 to 3 have no such row. The joint search covers R1
from 6 to 10k, R2 from 80 to 250k, R3 from 50 to 100k, C1/C2 from 0.2 to 0.55 and K from
4 to 7. It keeps points with G1 of at least 20 (G2 near 3.2 at most), Q of at most 3.5 and
no more ota1 bandwidth than now, and in its first form no more load on ota1 than 90% of
the built 80 kohm. R3's load is what cost ota1 its gain at 125 C before the mirror was
widened (see the note on stage 1's gain at 125 C).

Noise at fast_hot (model, ``python3 scripts/noise_levers.py``, run of 2026-12-24):

.. list-table::
   :header-rows: 1

   * - Change
     - Noise, nV/rtHz
     - Chain gain, least / greatest, dB
     - Kept
   * - multiple feedback (below)
     - 27.98
     - 39.17 / 40.87
     - yes
   * - best joint Sallen-Key, any load: R1 6k, R2 130k, R3 50k, C1/C2 0.41, K 5
     - 39.20
     - 38.74 / 41.93
     - yes
   * - best joint Sallen-Key: R1 10k, R2 130k, R3 80k, C1/C2 0.55, K 6
     - 44.17
     - 38.96 / 41.37
     - yes
   * - R1 -20%
     - 44.33
     - 39.05 / 41.14
     - yes
   * - R2 +20%
     - 46.36
     - 37.89 / 42.04
     - no
   * - R3 +20%
     - 46.81
     - 39.25 / 40.85
     - yes
   * - built
     - 46.85
     - 38.55 / 41.45
     - yes
   * - K 6
     - 47.54
     - 39.30 / 40.85
     - yes
   * - R2 -20%
     - 48.58
     - 39.00 / 41.01
     - yes
   * - R2 +20%, C1/C2 for Q
     - 53.11
     - 38.73 / 41.19
     - yes
   * - R1 +20%
     - 53.25
     - 36.49 / 42.00
     - no
   * - R3 -10%
     - 53.36
     - 35.79 / 42.53
     - no
   * - R1 +20%, C1/C2 for Q
     - 62.70
     - 38.94 / 40.78
     - yes
   * - K 8, C1/C2 for Q
     - 67.03
     - 38.90 / 40.74
     - yes
   * - R3 -20%
     - no stable trim at any corner
     -
     - no
   * - K 8
     - no stable trim at fast_hot and slow_cold_low_rc
     -
     - no

The same designs at typical, with ota1's load and what it needs. G1 is the peak of
abs(S1 - MN) after trim, and its spread is over rppd and cap_cmim at 0.9, 1 and 1.1 after
trim at 27 C. The bandwidth for 2e < 5% is the gain-bandwidth at which the model's
natural frequency falls 5% below its value with an ideal ota1. For the built point it
gives 41.9 MHz, where the architecture's formula K f0 / (1.41 x 2.5%) gives 41.7 MHz.
ota1 gives 40.7 MHz in place at tt and 33.3 MHz at fast_hot, so the built point is over
its f0 budget already. 1/abs(Hin) is ota1's share over its own input density, the noise
gain that refers ota1 to the bridge.

.. list-table::
   :header-rows: 1

   * - Change
     - G1, Q at tt
     - G1 over R and C, dB
     - ota1 load at 210 kHz
     - GBW for 2e < 5%, MHz
     - 1/abs(Hin)
     - Shares R2, ota1, R1, R3
   * - multiple feedback
     - 24.1, 3.50
     - -0.78 / +0.69
     - 44 kohm (159 kohm, 16.5 pF)
     - 14.6
     - 1.08
     - 0, 13.8, 4.4, 11.9
   * - best joint Sallen-Key, any load
     - 20.6, 1.46
     - -1.08 / +1.52
     - 56 kohm (59 kohm, 3.8 pF)
     - 40.4
     - 1.59
     - 18.1, 20.3, 11.3, 7.7
   * - best joint Sallen-Key
     - 23.4, 1.73
     - -0.74 / +0.98
     - 81 kohm (89 kohm, 3.9 pF)
     - 39.6
     - 1.61
     - 23.7, 20.6, 14.6, 8.1
   * - R1 -20%
     - 21.2, 1.59
     - -0.56 / +0.73
     - 79 kohm (87 kohm, 3.9 pF)
     - 39.7
     - 1.69
     - 24.2, 21.7, 13.1, 7.1
   * - R2 +20%
     - 46.1, 3.38
     - -1.33 / +1.94
     - 80 kohm (89 kohm, 4.0 pF)
     - 44.6
     - 1.68
     - 25.0, 21.4, 14.4, 8.0
   * - R3 +20%
     - 17.1, 1.33
     - -0.33 / +0.42
     - 91 kohm (103 kohm, 3.9 pF)
     - 37.4
     - 1.74
     - 25.9, 22.2, 14.7, 7.5
   * - built
     - 32.4, 2.58
     - -0.85 / +1.15
     - 80 kohm (88 kohm, 4.0 pF)
     - 41.9
     - 1.75
     - 25.8, 22.4, 14.5, 8.1
   * - K 6
     - 14.8, 1.30
     - -0.34 / +0.42
     - 81 kohm (88 kohm, 3.9 pF)
     - 33.1
     - 1.79
     - 25.6, 22.9, 14.8, 8.2
   * - R2 -20%
     - 22.4, 1.94
     - -0.49 / +0.62
     - 80 kohm (88 kohm, 4.0 pF)
     - 38.8
     - 1.87
     - 27.0, 23.9, 14.6, 8.1
   * - R2 +20%, C1/C2 1.06
     - 27.2, 2.58
     - -0.67 / +0.88
     - 80 kohm (88 kohm, 4.0 pF)
     - 35.2
     - 1.82
     - 33.3, 23.3, 14.5, 8.1
   * - R1 +20%
     - 68.3, 5.71
     - -1.73 / +2.68
     - 81 kohm (89 kohm, 4.0 pF)
     - 44.0
     - 1.81
     - 27.3, 23.1, 15.8, 9.0
   * - R3 -10%
     - 79.6, 6.24
     - -2.29 / +3.93
     - 74 kohm (81 kohm, 4.0 pF)
     - 44.9
     - 1.76
     - 25.7, 22.5, 14.4, 8.4
   * - R1 +20%, C1/C2 1.35
     - 21.9, 2.58
     - -0.37 / +0.46
     - 79 kohm (88 kohm, 4.1 pF)
     - 31.5
     - 2.11
     - 41.5, 26.9, 16.0, 9.2
   * - K 8, C1/C2 1.89
     - 22.3, 2.58
     - -0.33 / +0.41
     - 78 kohm (86 kohm, 4.1 pF)
     - 32.9
     - 2.17
     - 46.8, 27.7, 14.6, 8.1

Within the Sallen-Key the levers act mostly through Q. R3 down and K up raise Q until the
filter has no stable trim, and R1 up or R2 up raise it until the gain row fails. At equal
Q every step costs noise, because C1/C2 must rise, and that raises ota1's noise gain
1/abs(Hin) and R2's share. The quiet direction is low Q and low G1 (R1 down, K down with R2 up), and it
ends at the G1 floor. The best point that keeps ota1's load gives 44.17, and the one that
meets 40 (39.20) needs R3 at 50k, the grid's edge, Q 1.46 and G1 20.6. It loads ota1 with
56 kohm, where 80 kohm already cost it its gain at 125 C, and its chain gain reaches 41.93
dB at slow_cold_low_rc. We do not take it.

Other arrangements
------------------

In a multiple-feedback band-pass the input resistor R1 (with the leg and switch) runs from
MP to X, C1 from X to ota1's minus input M, C2 from X to the output and R3 from M to the
output, and ota1's plus input sits on MN. Both legs stay in the filter, the one on MP in
R1 and the one on MN in the common return. There is no positive feedback, so nothing
boosts the noise inside the loop. With C1 = C2, f0 = 1/(2 pi C sqrt(R1t R3)), Q = 0.5
sqrt(R3/R1t) and G1 = R3/(2 R1t), where R1t is R1 with the leg and switch. R3's noise
referred to the input is then the thermal noise of R1t whatever R3 is, and ota1's noise
gain 1/abs(Hin) falls from 1.75 to 1.08. Stage 1 inverts, so the demodulator's sense is
turned.

With R1 1k, R3 300k and C1 = C2 = 11.6 pF at code 0 the model gives Q 3.50 and G1 24.1 at
typical and 27.98 nV/rtHz at fast_hot, with the chain gain from 39.17 to 40.87 dB. The
shares at 210 kHz are the bridge and switches 15.2, ota1 13.8, R3 11.9, R1 4.4 and the
later blocks 5.5 nV/rtHz. G2 must rise from 2.0 to about 2.7. With a capacitive divider
that feeds 1/8 to 1/32 of the output to the plus input (Deliyannis-Friend, the divider on
the plus input rather than on the minus), no point with Q up to 3.5 and G1 of at least 20
keeps the gain row. The quietest one that trims (R1 0.5k, R3 200k, 1/32) gives 27.36
nV/rtHz, Q 6.24 and a chain gain from 37.87 to 41.73 dB, so the divider buys nothing.

The multiple-feedback model was checked twice. With ideal elements and a single-pole
amplifier, ngspice gives the same f0, Q, G1 and shares at 210 kHz as the model to 0.1%.
With ota1 (schematic) in the network, ideal passives scaled to each corner and the
model's trim, f0 agrees within 0.2%, Q within 3% and the gain at 210 kHz within 1.1% at
all seven corners, and the input noise at 210 kHz at fast_hot is 24.05 nV/rtHz against the
model's 24.13 without the later blocks. ota1's loop keeps 66.0 to 80.5 deg of phase
margin, crossing at 12 to 31 MHz, although it now feeds back up to 85% of its output at
10 MHz, against 13% through the divider of the Sallen-Key. These runs had no wire loads,
no trimbank and no extraction.

Small levers
------------

These act on the bench's own figures at fast_hot:

============================================================ ==============
Lever                                                        Noise, nV/rtHz
============================================================ ==============
band limit ahead of the demodulator (harmonics removed)      46.78
RC filter on VBP1 (the whole bias share removed, at most)    46.81
ota1 at 53 uA (white density as 1/sqrt(current), 20.97)      46.35
all three                                                    46.24
============================================================ ==============

The harmonics fold only 0.3% of the power, so a band limit has almost nothing to remove.
The three together give 0.6 nV/rtHz, and 27.48 with the multiple-feedback stage.

The folding check
-----------------

ngspice's devices are silent in transient, so the check injects its own noise. A source
in series with the INP leg (between the leg and the pin) carries white noise from numpy
with a fixed seed, 1 uV/rtHz, linear between samples 50 ns apart, so its density is
(1 uV)^2 sinc^4(f x 50 ns) and falls 15% by 3.15 MHz. The estimate for it follows the bench's
method. That density is multiplied by the held transfer from the source to S2 - S2B (AC, chopper in
phase 1), folded over the odd harmonics to the 15th and divided by the demodulated gain.
The transient runs the chain at fast_hot, code 14 (the CI run's, found again by the trim
search), with signoff's netlists of the noise bench at fast_hot (modin and ota1
extracted). It runs 10.3 ms and the output between the demodulator and the low-pass
(DP - DN) is read over the last 10 ms. The output is averaged over tenths of a chop period
(2.1 MHz rate, so no chop harmonic aliases into the band), and its density comes from
Welch's method with a Hann window, 2 ms segments (500 Hz bins) and half overlap, 9
segments a seed, in the bins from 500 Hz to 5 kHz.

The run of 2026-12-24 (``python3 scripts/folding_check.py --corner fast_hot --code 14``,
two seeds in parallel, 51 minutes each, 1.29 million time points). SIGNOFF_HEADER and
SIGNOFF_NETLIST pointed at the header and cells that ``signoff sim signoff/talmox.toml
noise --corner fast_hot`` writes for the noise bench:

======================================= ==============
Figure                                  nV/rtHz at the input
======================================= ==============
estimate, every odd harmonic            1167.7
estimate, fundamental only              1166.5
transient, seed 1                       1048.6
transient, seed 2                       1088.9
transient, both seeds                   1069.0
======================================= ==============

The ratio is 0.916, with a standard error of 5.3% on the density (two seeds, from 400
trials of the same estimator on white noise of the same length), so the transient lies
1.6 sigma under the estimate. Most of that is the two noise paths themselves. To take the
paths' own scatter out, the script also runs the bench's model on the same path. The
injected waveform is chopped by an ideal square wave, passed through the held transfer,
chopped again and read the same way. The transient then comes to 0.978 and 0.974 of the model for
seeds 1 and 2, and the two waveforms correlate to 0.996. The same model over 20 paths
(run in numpy alone, outside the script) averages 1145 nV/rtHz, 1.9% under the folded estimate with a standard error
of 1.4%.

So for a source at the input the bench's estimate holds to within 2.4%, and on the high
side. The harmonics' part is confirmed as small, since the transient holds no noise beyond
what the fold predicts with every harmonic, and the fold puts 0.2% of this source's
power (0.3% of the bench's) in the harmonics, which is below what 10 ms can resolve. The
generators inside the loop (ota1, R2, R3) enter after the modulator and are folded the
same way, but the check did not inject them.

A PWL source in ngspice costs time with the square of its length. In a small RC deck,
80,000 points took 15.8 s as a PWL and 2.0 s through XSPICE's filesource, so the check
reads the waveform through filesource. The solver does not stop at the
source's corners, and the source as applied matched the numpy waveform to 5e-5 of its
sigma at every saved point.
