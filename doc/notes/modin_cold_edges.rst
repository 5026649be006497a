No operating point and stopped transients at -40 C and high supply
==================================================================

At ff, -40 C and 3.6 V (with typ, bcs or wcs passives) the loops deck found no operating
point with the clock held, and the chain transient stopped with 'timestep too small' at
INP under all five solver settings of ``talmox/spice.py``. ff at -40 C and 2.7 V and ff at
27 C and 3.6 V both ran. The same transient also stopped at tt, -40 C, 3.6 V, which is
inside the specification's ranges but on no corner.

Cause
-----

We cut the chain down in ngspice at ff, -40 C until the fault went away. The runs were
plain decks of the whole macro with the bridge fixture, schematic.

- With modin's clock logic replaced by ideal phase sources, both the held operating point
  and a 100 us transient ran. The switches and dummies alone, driven by ideal phases, also
  ran. So the fault needs the clock logic in the chain.
- The held operating point failed because Newton did not find the non-overlap latch's state
  from its default start. ngspice then fell back to a transient operating point, which left
  MP 14 mV off its true value with no error. Removing any one of demod, stage 1 or stage 2
  let it converge, so no single device was at fault.
- Every stopped transient stopped at the start of a rising clock edge, within a nanosecond,
  before any phase had moved. Raising rshunt to 10 Gohm or tying the NOR gates' series
  nodes to VDD through 10 Gohm only moved the stop to a later edge.
- Two changes removed it. In the NOR gates, the clock input had the PMOS at VDD and the
  fed-back phase the one at the output. And INP, INN and CLK had no wire load, so INP was
  held only by the switches' junctions behind the 5 kohm leg. At ff, bcs, -40 C, 3.6 V
  over 300 us with four different inputs, the original gates stopped in 4 of 4 runs with
  the wire loads added, the swapped gates stopped in 2 of 4 runs without them, and both
  together ran 4 of 4.

We did not find the mechanism inside the MOS model. The fix rests on these runs.

Fix
---

- The clock input now takes the PMOS at the output of each NOR gate, and the fed-back
  phase the PMOS at VDD. The logic is unchanged. ``modin_chop.sp`` at tt gives the same
  edges (0.68 ns rise), non-overlap gap (3.70 to 3.91 ns, was 3.72 to 3.93) and clock
  current (0.46 uA) as before (schematic).
- INP, INN and CLK carry 20 fF wire estimates in ``talmox.spice``, like the other nets
  between blocks.
- Decks with the clock held or starting low set nodesets for the latch's state
  (``talmox/bench.py``, ``benches/loops.sp``, ``benches/idd.sp``). With them the held
  operating point converges at ff, tt and ss, -40 C, 3.0 to 3.6 V, with MP at VDD/2.

With both changes the chain transient (code 7, 1 mV DC and a 1 kHz tone, 400 us) ran on
the first solver setting at ff with bcs, -40 C, 3.6 V and at tt, -40 C, 3.6 V. The case is a
corner of the crossing configuration.
