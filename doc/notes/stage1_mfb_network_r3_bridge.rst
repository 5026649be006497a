stage1_mfb_network layout: M and FB wiring bridged R3
=====================================================

In the first layout of stage1_mfb_network the M and FB tracks ran side by side along the
bottom of the capacitor row, 0.5 um apart, and their risers from the two switch rows came
down next to each other at the left of the right-hand column. DRC and the match passed, but
the extraction held 21.6 fF from M to FB. The band-pass bench (``stage1_mfb_ac.sp`` at tt,
code 7, ota1 from its schematic) gave the following with the extracted network in place of
its schematic:

==================== ======= ===== =====
Network              f0, kHz Q     G1
==================== ======= ===== =====
schematic            206.3   3.055 24.48
first layout         204.8   2.938 23.56
tracks apart         205.2   3.018 24.26
==================== ======= ===== =====

Cause
-----

The 21.6 fF sits across R3, which carries the filter's feedback from S1 to ota1's summing
node. At 200 kHz it adds a phase lead of about 0.7 deg to that path, and a band-pass with Q
near 3 turns a small phase error in its feedback into several times as much change of Q.
Q and G1 fell by about 4%.

Fix
---

A VSS track now runs between M and FB wherever they are side by side, tied to the
substrate rail at both ends. FB comes down the right edge of the cell and M the left of the
right-hand column, about 20 um apart, and R3 has M at its left end and FB at its right end.
The extraction then held 4.1 fF from M to FB, and Q and G1 came within 1.2% of the
schematic (last row of the table). The shield moves about 10 fF from that bridge to
ground on each of M and FB.
