Whole-chain transients stopping at a clock edge
===============================================

The first trim search at tt stopped on one code with 'timestep too small' at node
INP, on a clock edge 50 us into the run. INP sees the four modulator switches and two
dummies, whose drain and source are the same node, all switching at once behind the
5 kohm leg. The same deck ran through with reltol 1e-4 (37 s) or with a 1 Tohm shunt on
every node at reltol 1e-3 (23 s).

A single fix did not hold. Later decks stopped the same way at reltol 1e-4 with the
shunt, and ran through with the trapezoidal method, with gmin raised to 1e-11, or at
reltol 1e-4 without the shunt. Each of these settings, in turn, stopped on some deck. Of
30 mismatch samples of the first offset deck, two stopped at the first clock edges.

Every transient of the benches now goes through ``talmox/spice.py``, which starts at
reltol 1e-3 with the shunt (under 4 pA at any node) and, on 'timestep too small' only,
runs the same deck again with the next line of its list: reltol 1e-4, the trapezoidal
method, no shunt, then gmin 1e-11. Each retry is reported on stderr, and a run that stops
on every line fails the bench. Mismatch draws come from the seed in the header, so a
retry simulates the same sample. The offset row moved from a plain deck to a command
bench for this reason.
