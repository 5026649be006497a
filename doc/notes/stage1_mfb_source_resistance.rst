stage1_mfb: gain row lost with a bridge 10% high
================================================

The first multiple-feedback stage 1 had 4 kohm of R1 on chip, so the bridge leg and switch
made up 57% of the whole input resistance R1t. Trimmed with the tester's 5 kohm legs and run
with 5.5 kohm legs, the chain gave 37.86 dB at 1 kHz at slow_hot_low_rc and 38.76 dB at
fast_hot, against 39.05 and 39.86 dB with 5 kohm (``make source-range TOP=talmox_mfb``,
modin and ota1 extracted). talmox_mfb is specified for a bridge of 10 kohm within 10%.

Cause
-----

G1 goes as R3/R1t and f0 as 1/sqrt(R1t R3), and the trim does not follow the bridge, so a
longer leg lowers G1 and detunes the centre below the chop frequency at once. Each costs
about half of the 1.1 to 1.2 dB. The same leg share also widens the gain's spread over
the rppd corners, because the leg does not follow rppd either.

Fix
---

More of R1t on chip. ``python3 scripts/stage1_mfb_search.py`` ranks R1 on the nodal model
with Q held near 3, the centre placed at the same code and the built isolation resistor.
Each step costs noise (28.2, 29.7, 31.1 and 32.5 nV/rtHz at fast_hot for 4, 6, 8 and
10 kohm) and gains robustness (-0.97, -0.79, -0.67 and -0.59 dB with 5.5 kohm legs at
fast_hot). Capacitors that small need trim
units of their own, so the trimbank takes its unit sizes as parameters, 6.3% of each
capacitor as in the Sallen-Key.

8 kohm gave -0.80 dB with 5.5 kohm legs at slow_hot_low_rc and cost ota1's loop its margin
(see the note on ota1's loop at -40 C). 6 kohm is built. With 5.5 kohm legs the chain gives
38.06 dB at slow_hot_low_rc, and with 4.5 kohm legs 41.37 dB at fast_hot_high_rc, the two
ends of the corners' spread (``make source-range TOP=talmox_mfb`` with two corners added,
modin and ota1 extracted, the built circuit).
