ota1: bandwidth short at fast_hot, noise on the limit at tt
===========================================================

The first ota1 drew 41 uA with a 1.5 um input pair. ``benches/blocks/ota1_open.sp``
(schematic) gave a gain-bandwidth of 33 MHz at tt but 26.8 MHz at fast_hot, measured as
the gain at 1 MHz times 1 MHz, under the 30 MHz that K = 5 needs to keep the centre's
pull within budget. The noise bench read 40.07 nV/rtHz at tt (schematic), just over the
limit, with ota1 the second share after R2. Lowering the Miller capacitor did not help,
because the output stage's pole with its 2 pF load set the unity crossing.

The .noise run showed that a quarter of each input device's noise power at 210 kHz is
gate-induced noise, which grows with gate area. The tail went from 30 to 38 units and
the pair from L = 1.5 um to 1 um. ota1 now draws 49 uA and gives 43.5, 32.5 and 48 MHz
and 9.5, 12.6 and 7.6 nV/rtHz at 210 kHz at tt, fast_hot and slow_cold (``ota1_open.sp``,
schematic). The stage-1 loop keeps 64 to 69 deg of phase margin (``loops.sp``, schematic),
and the macro draws 65.9 uA at tt (idd bench, schematic).
