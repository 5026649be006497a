Whole-chain transients stopping at a clock edge
===============================================

The first trim search at tt stopped on one code with 'timestep too small' at node
INP, on a clock edge 50 us into the run. The same deck ran through with reltol 1e-4
(37 s) or with a 1 Tohm shunt on every node at reltol 1e-3 (23 s). The modulator's
dummies have their drain and source on the same node, and INP sees them and the four
switches switch at once behind the 5 kohm leg.

Every transient of the benches now carries ``rshunt=1e12``. Such a shunt draws under
4 pA at any node, far below every current that a bench measures. A transient at reltol
1e-3 that still stops on 'timestep too small' is run once more at 1e-4 by
``talmox/spice.py``, which reports the retry on stderr. The first whole-chain gain run
at tt needed that retry. Any other failure, or a failure of the retry, stops the bench.
