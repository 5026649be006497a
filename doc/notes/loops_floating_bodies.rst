Held runs: no operating point at slow_cold with the shared cells drawn
======================================================================

With all seven shared cells drawn, the Sallen-Key's loops deck at slow_cold (ss, -40 C,
2.7 V) found no operating point by gmin or source stepping and fell back to a transient
one, so the bench refused the run and pm_stage1, pm_stage2 and pm_inverter had no value
there (CI run of 2026-12-25, ``signoff/talmox.toml``). ngspice warned of a singular matrix
at nets inside the low-pass and the inverter's network and at ota2's Z.

Cause
-----

Magic's netlist holds the body of every drawn rppd as a net of its own, joined to its
neighbours by wiring capacitance and to ground only through 1e15 ohm. At DC such a net is
all but floating. The whole-chain transients carry a 1 Tohm shunt on every node
(``rshunt=1e12``), but the loops deck, an AC run, did not, and with about 60 such nets the
stepping lost the operating point at the cold corner.

Fix
---

The loops decks of both variants take ``.options rshunt=1e12`` as well. Under 4 pA flows in
any shunt. Rerun at the three corners, the Sallen-Key's loops then kept 60.86, 58.60 and
57.82 deg on pm_stage1 at slow_cold, tt and fast_hot, against 60.85, 58.59 and 57.81 deg
before the cells were drawn.

The noise bench's held .noise run had the same fault in the same CI run and did not notice
it. The Sallen-Key read 8.71 nV/rtHz at slow_cold, below its own bridge share of 11.35, from
an operating point that had fallen back to a transient one. The held AC and noise runs of
``talmox/chain.py`` now take the same shunt and fail when the operating point falls back,
as the block runs and the loops decks already did, and the bench reads 34.91 nV/rtHz there
(34.88 before the cells were drawn).
