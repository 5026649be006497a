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

Run time
--------

With modin and ota1 drawn, the offset row runs in two configurations (the whole chain and
modin's own), 30 samples each. A sample with the extracted modin took 5.3 minutes at
reltol 1e-4 with 200 us of settling before each window, so the two rows alone came to
about 320 CPU-minutes, more than CI's 30 minutes on 8 cores allow. The noise floor of
the bench was measured on the nominal part at tt (schematic, ``chain.stepped_output`` at
code 7, no mismatch):

======== ====== ========== ====== ======
Settling reltol Offset, uV Gain   CPU, s
======== ====== ========== ====== ======
200 us   1e-4   0.0032     100.22 138
100 us   1e-4   0.0066     100.18 106
200 us   1e-3   0.0116     100.22 81
100 us   1e-3   0.0160     100.19 55
======== ====== ========== ====== ======

The offset bench now settles for 100 us and runs at reltol 1e-3. Its floor of 0.016 uV is
0.02% of the specification's 100 uV, and the gain moves by 0.04%. The supply bench keeps
200 us and reltol 1e-4, because its figure is a difference of two runs.

With the variant the row runs in a third configuration, so each window now averages 10
chop periods in place of 20, and the settling stays at 100 us. Shorter settling was tried
and left. On the first mismatch sample of the talmox configuration at tt (its own header
and cells from a signoff run, modin and ota1 extracted, reltol 1e-3, code 7):

======== ======= ========== ====== ======
Settling Periods Offset, uV Gain   CPU, s
======== ======= ========== ====== ======
200 us   20      -0.083     104.77
100 us   20      -0.123     104.73
100 us   10      -0.160     104.69 27
80 us    20      -0.226     104.63 32
60 us    10      -1.060     103.87 20
======== ======= ========== ====== ======

The runs without a CPU time were not timed. On the nominal part the 60 us run had looked as
good as the 100 us one (-0.009 against -0.063 uV). With mismatch it read 1 uV off, because
the chopped offsets of ota1 and ota2 are still settling in the output low-pass, so the
bench keeps 100 us.

With every cell drawn the run became two: the zero-input window at the default charge
tolerance, and the gain from a second run at a charge tolerance of 1 pC with 1 mV applied
from the start (note on the charge tolerance).
