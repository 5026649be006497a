stage1: Q higher than the nodal model
=====================================

The first nodal model of stage 1 treated the divider's DC path as a plain 3 Mohm
resistor across the feedback unit. With an ideal amplifier in place of ota1, it gave
Q = 1.95 and a peak of 23 at code 7, where ``benches/blocks/stage1_ac.sp`` gave
Q = 2.82 and 32 with the same ideal amplifier and the kit's devices (tt, 27 C,
schematic).

We replaced one group of kit devices at a time with ideal elements. Only the DC path
mattered: with an ideal 2.97 Mohm it read 24.8, as the model did. The six rppd
sections (W = 0.5 um, L = 973 um) carry about 90 fF each to the substrate, so at
210 kHz the path is a distributed RC line (omega RC near 2). The in-phase current that
an ideal resistor would add to the feedback capacitor, and that damps the filter, is
mostly lost along the line.

The model in ``talmox/stage1.py`` now carries the path as a ladder of six sections
with the kit's capacitance, and agrees with the transistors to 1% on f0, Q and peak
gain. The path stays as drawn. Its effect is part of every corner run, and tying its
substrate terminal to MN instead of VSS changed Q by under 1%.
