loops: margins read off a transient operating point at -40 C
=============================================================

Once the loops testbench ran stage 1 at codes 0, 7 and 15 (``alterparam`` and ``reset``
between them), its operating point at -40 C failed gmin and source stepping on modin's
latch at some codes and fell back to a transient one. The margins read there were wrong.
At slow_cold the stage-1 loop at code 15 had a gain of 1e-5 at 10 Hz, and at ss, bcs,
-40 C, 3.6 V the stage-2 loop started at -90 deg (``scripts/sim.py benches/loops.sp``,
schematic).

The deck now sets a nodeset that starts the latch in phase 1, where the held clock puts
it, as the chain's decks do. Every corner of both configurations then finds its operating
point without the fallback. ``benches/loops_post.py`` also reads the deck's log and fails
the bench when ngspice reports a transient operating point, so a margin is never taken
from such a run again.
