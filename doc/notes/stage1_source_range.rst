talmox: gain and centre rows lost with an 11 kohm bridge
=========================================================

talmox was first documented for a bridge of 10 kohm within 10%, which only the tt run of
the datasheet's source plot supported. Trimmed with the tester's 5 kohm legs and run with
5.5 kohm legs, the chain gave 42.49 dB at 1 kHz at slow_cold_low_rc and a centre of
192.9 kHz at slow_hot_high_rc, against at most 42 dB and at least 193.2 kHz (``make
source-range TOP=talmox`` at those two corners, every drawn cell that talmox uses
extracted, the rest schematic).

Cause
-----

The Sallen-Key's Q follows the off-chip legs, and the trim is set once with 5 kohm legs.
A longer leg raises Q and lowers the centre. At slow_cold_low_rc the trimmed centre stays
near the chop frequency (217.8 and 206.8 kHz with 4.5 and 5.5 kohm legs), so the higher Q
raises the gain out of its row. At slow_hot_high_rc the centre sits below the chop
frequency even with 4.5 kohm legs (202.6 kHz), and 5.5 kohm legs take it below its row.

Fix
---

No change to the circuit. talmox is specified for the 10 kohm bridge alone, and only
talmox_mfb for 9 to 11 kohm. The full run is in the stage-1 design note, section "Source
resistance".
