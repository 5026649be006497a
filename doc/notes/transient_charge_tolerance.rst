Whole-chain transients and the charge tolerance
================================================

With every cell of the variant drawn, one configuration of the whole chain (talmox_mfb, run
alone on 8 cores) took 99.5 CPU-minutes: 18 for the model bench, 18 for the chain, 27 for the
30 offset samples and the rest for supply, noise, yield, idd and loops. The thirteen
configurations would have come to about 350 CPU-minutes, some 45 minutes of CI.

Cause
-----

ngspice's step control holds the truncation error of every node's charge to reltol times
that charge plus chgtol, 10 fC by default. The extracted cells bring hundreds of nodes of a
few femtofarads (joints of resistor units, their floating bodies, wiring), and on those the
10 fC floor set the step rather than the chop clock or the signal. A trim evaluation (tt,
code 7, 128 us, all cells drawn) needed 5822 time points.

Fix
---

The first set of transient options takes chgtol = 1e-12, so the step follows the clock
edges and the 50 ns ceiling. The trim evaluations and the gain runs of the chain, noise and
model benches use it. Each figure below is one run of 2026-12-25 outside the benches, at tt
with every cell drawn and extracted, with the CPU time of its ngspice process:

================================ ================== ================== ========
Run                              chgtol 1e-14       chgtol 1e-12       CPU
================================ ================== ================== ========
trim evaluation, code 7          109.162            109.143            23 / 7 s
trim evaluation, code 3          51.123             51.151             21 / 7 s
chain, gain at 1 kHz             40.7346 dB         40.7362 dB         174 / 62 s
chain, gain at 5 kHz             39.7253 dB         39.7272 dB
chain, droop at 5 kHz            1.0093 dB          1.0090 dB
offset run, input-referred       0.371 uV           0.081 uV           44 / 18 s
offset run, gain                 109.330            109.346
================================ ================== ================== ========

The same offset run at reltol 1e-4 with the default chgtol reads 0.281 uV. chgtol of 3e-13
stopped on 'timestep too small' in the offset run, and 1e-13 read -0.070 uV.

The larger tolerance does not serve the outputs of a few microvolts that the offset and
supply rows read. In a whole CI run with it, the supply shift at fast_hot came out at 3.2 uV,
against 0.072 uV with the default chgtol (the 3.6 V run was 4 uV off), and two offset samples
of talmox_mfb read 0.106 and 0.119 uV against 0.302 and 0.504 uV, a spread 15 times too small.
So the output window of those runs keeps the default chgtol (the second set of options), and
only the gain that divides it comes from a run at 1 pC, which needs 0.1% and holds 0.015%. Two
samples then read 0.3016 and 0.5042 uV, as with the default chgtol throughout. The idd deck
takes the faster setting too: its mean current over whole periods read 66.152 uA against
66.13 uA at reltol 1e-4. The retries of ``talmox/spice.py`` still fall back to reltol 1e-4 at
the default chgtol.
