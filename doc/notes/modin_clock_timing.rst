modin clock timing
==================

The non-overlap generator in modin is a cross-coupled NOR pair. Each NOR
takes the clock (or its inverse) and a delayed copy of the other latch's
driven phase, so a phase can only rise once the other one has actually
fallen at its driver output, with the switch and demod loads on it.

Non-overlap gap too small
-------------------------

In the first cut the NORs were fed back straight from the phase drivers. The
gap between one phase falling and the other rising (both at VDD/2) was then
only the NOR, predriver and driver delays, 0.56 ns at tt in
``benches/blocks/modin_chop.sp`` (schematic). That is about one edge time of the phases,
so it leaves nothing for mismatch or for the clock wires to demod.

We added a pair of long-channel inverters (W = 0.6 um, L = 3 um) in each
feedback path. They cost little current because their gates are small. The
gap is now nearly flat over corners, because the low supply of slow_cold
offsets its high thresholds.

============================== =========== ===========
Run (schematic)                gap min, ns gap max, ns
============================== =========== ===========
tt                             3.72        3.93
slow_cold                      4.22        4.34
fast_hot                       4.17        4.44
ff, -40 C, 3.6 V               2.55        2.77
ss, 125 C, 2.7 V               6.65        6.84
============================== =========== ===========

The ff, -40 C, 3.6 V case is the fastest crossing and sets the floor.

Unequal phase widths
--------------------

P1 then stayed high about 0.6 ns longer than P2 at tt (``modin_chop.sp``, schematic). We first suspected the
extra inverter that makes the P2 side's clock, and tried an always-on
transmission gate on the P1 side to match its delay. It changed nothing
(0.50 ns with or without it), so it was removed.

The real cause is the input inverter's threshold. The clock arrives through
1 kohm with 5 ns edges, so a threshold away from VDD/2 shifts the two edges in
opposite directions. Widening the input PMOS from 1.2 um to 1.6 um brought the
width difference (P1 minus P2) to -0.06 ns at tt, 0.22 ns at slow_cold and
-0.39 ns at fast_hot (``modin_chop.sp``, schematic). That is below 1e-4 of the period, and the offset and
gain effects are far below the budgets.

Operating point of the latch
----------------------------

With the clock held static, ngspice's gmin stepping fails on the latch and
source stepping then finds the operating point. ``modin_ron.sp`` therefore
checks that each operating point sits in the phase it asked for and exits
with an error otherwise.

Gap in the extracted layout
---------------------------

The model bench measures the gap on the netlist that signoff simulates. In its runs
under ``signoff sim`` at tt and slow_cold (2026-12-24), with modin extracted, the gap is
7.8 ns at tt and 9.0 ns at slow_cold, against 3.3 ns on the schematic in the same edge
deck, and the charge that one switch pushes out of the
INP side at its edge reads -6.6 fC against -0.97 fC. Two runs of that deck, one
on each netlist, put the cause in the netlist: the extraction puts 17 to 36 fF of
wiring on the delay and latch nodes, which the W = 0.6 um, L = 3 um devices drive
slowly. The wider gap costs almost nothing in gain. 9 ns is 0.2% of a period, so the
square wave's weight on the fundamental falls by a few parts in 10^5, and the model
with the measured gap agrees with the transistor chain within 0.06 dB at the sign-off
corners. The layout is kept. The edge deck is the block run in
``talmox/blocks.py``.
