offset: every sample without a value
=====================================

The first offset bench was a plain deck that saved ``v(outp)`` and ``v(outn)`` and then
measured ``v(outp,outn)``. ngspice builds that vector only from the full node set, so
every sample stopped with 'no such vector' and the row was not measured. The deck then
took the difference into a vector of its own, and 28 of 30 samples ran; the other two
stopped at a clock edge (see the note on whole-chain transients).

The bench is now ``benches/offset.py``, a command bench that signoff runs once for each
mismatch sample with that sample's seed in the header. It uses the same zero-then-step
transient as the supply bench (``talmox.chain.stepped_output``) at the fixed code 7, and
its runs go through the retry list of ``talmox/spice.py``. With 30 samples at tt it read
mean plus and minus 3 sigma within 0.11 uV, and a gain of 98.6 to 102.3 (schematic).
