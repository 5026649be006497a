stage1: gain low at 125 C with high R and C
===========================================

Trimmed at 27 C and 3.3 V for its process and passive corner, the chain gave a gain at
1 kHz of 37.63 dB at ff with wcs rppd and cap_cmim, 125 C and 2.7 V, and 37.97 dB at ss
with the same passives, under the specification's 38 dB. At ss with bcs, -40 C and 3.6 V
it gave 41.23 dB (chain bench at the corners of the crossings configuration, schematic).
The high R corner costs about 0.9 dB through a lower Q, as the stage-1 design note shows.
The other 1.35 dB is lost between the trim condition and 125 C.

Cause
-----

``stage1_ac.sp`` at ff with wcs passives and code 3 takes that loss apart (schematic).
The supply has no effect, and the switch resistance, which doubles when hot, raises Q a
little. Temperature alone moves the centre from 207.8 to 199.5 kHz and drops Q from 2.30
to 2.16 and G1 from 28.7 to 26.3. With a single-pole stand-in for ota1 (40 MHz at 27 C,
27 MHz at 125 C, as ``ota1_open.sp`` gives for the gain at 1 MHz), G1 only falls to 28.0,
so rppd's temperature coefficient and the bandwidth of ota1 explain the shift of the
centre but not the loss of Q.

In place, ota1's gain from P - M to S1 at 210 kHz is 178 at -89.8 deg at 27 C and 113 at
-81.4 deg at 125 C. That in-phase part lowers the effective K, and a Sallen-Key's Q
follows K closely. Its source is ota1's low-frequency gain under stage 1's resistive load
(R3, 80 kohm). ``ota1_open.sp`` with an 80 kohm load added gives 74.9 dB at 27 C and 53.8 dB
at 125 C, and the first stage alone falls from 52.4 to 33.1 dB. At 125 C node X sits at
0.51 V, set by the VGS of M6, while the mirror's gate (D2) sits at 1.19 V, so M4 runs at
the edge of saturation.

Fix
---

Doubling the width of the mirror pair (M3 and M4 at w = 16u, ng = 4, L unchanged) drops
D2 to 0.97 V and keeps M4 saturated. The loaded first stage then keeps 46.0 dB at 125 C,
the phase at 210 kHz is -87.2 deg, and ota1's noise at 210 kHz rises from 12.63 to
12.79 nV/rtHz (``ota1_open.sp``, ff, 125 C, schematic). The chain bench on a copy of the
project with this change gives 38.31 dB at ff, wcs, 125 C, 2.7 V, 38.28 dB at ss with the
same passives and 41.22 dB at ss, bcs, -40 C, 3.6 V (schematic).

Together with G2 raised from 1.94 to 2.00, this is the change built, in the schematic and in
ota1's layout script. The crossings configuration now meets the gain row at every corner,
38.55 dB at the lowest (CI run of 2026-12-24, modin and ota1 extracted, the rest
schematic). The attempts made within stage 1 and stage 2 are listed in the stage-1 design
note, section "Gain at the crossings".
