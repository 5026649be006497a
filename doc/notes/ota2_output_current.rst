ota2: output stage out of current at full carrier
=================================================

ota2 has a class-A output stage with 4 uA from the PMOS load. In the first cut
the inverter had 300 kohm arms, and the swing testbench (``stage2_swing``) held
the demodulator in phase P1. With 0.3 V of carrier at S1 and 0.6 V at S2, stage
2 had to source about 4.3 uA at the positive peak (its own feedback, the
inverter's input arm and one low-pass arm with the other side held at VDD/2).
Node X of its OTA fell to 60 mV, the NMOS output device turned off, and the
distortion of S2 was 6.3% at tt (schematic).

Two changes fixed it without more current:

* The inverter's arms went up to 500 kohm. A 100 fF cap_cmim across each arm
  keeps the gain at exactly -1 and swamps the capacitance of the summing node,
  whose pole would otherwise sit near the loop crossover.
* The swing testbench now chops the demodulator in step with the carrier, as in
  the chain. The low-pass arm then sees the carrier less its rectified mean, and
  draws about 0.5 uA instead of 1.3 uA.

The distortion of S2 and S2B at 0.6 V is now under 1% at every corner, and
scales with amplitude, so what is left comes from the demodulator's switched
load and not from the OTA.

Figures from ``stage2_swing`` with 0.3 V of carrier at S1 (schematic):

=========  ==========  ==========
Corner     THD of S2   THD of S2B
=========  ==========  ==========
tt         0.47%       0.59%
slow_cold  0.35%       0.43%
fast_hot   0.69%       0.94%
=========  ==========  ==========
