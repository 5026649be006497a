Model block runs: a dead second stage at ss
===========================================

The model bench's first run at slow_cold (``signoff sim signoff/talmox.toml model
--corner slow_cold``, 2026-12-24, modin and ota1 extracted, the rest schematic) put the
model 11.3 dB below the transistor chain, and the yield run read 0% at that corner. The held-phase AC at the trim condition
(ss, wcs, 27 C, 3.3 V) gave S2/S1 of 3e-5 at 210 kHz, so the model's DC gain at the
tester's condition was zero at every code and its trim search ended on code 15.

Cause: to speed up the operating point of each code, the block run had been started with
gmin stepping switched off (``gminsteps=0``). At ss the source stepping that followed
failed, ngspice fell back on a transient operating point with stage 2 dead (S2 at 0), and
carried on without an error. The AC runs then linearised a stage that does not exist.

Fix: gmin stepping stays on. A first run finds the operating point of code 0, and the run
over the 16 codes starts every node from it, so each code converges in about 15 iterations
(the slow_cold block runs went from 27 s to 10 s). Every block deck now fails when its log
says that source stepping failed, and every code's response must show phase 1 (MN near
-0.5 of the input) with S2 following S1 and S2B following -S2 at 100 Hz
(``talmox/blocks.py``, with tests in ``tests/test_blocks.py``). After the fix the model
agrees with the chain within 0.009 dB at slow_cold, and the yield there is 100%.
