Transients slower with the resistors drawn in units
===================================================

The first cut of the seven cells drew each long rppd resistor as many short straight units in
series: the bias divider as 80 units of 48 um, stage 2's RF and RG as 55 units of 27.5 um,
the inverter's arms as 20 units, R3 as 16. Simulated from their extraction, one trim
evaluation of the variant (runs of 2026-12-25 outside the benches, tt, code 7, 1 mV, 128 us,
CPU time of ngspice on one core) took
24.4 s, against 13.4 s with only modin and ota1 drawn. Every transient of the whole chain
would have slowed by the same 1.8 times, and CI would have run far past its 30 minutes.

Cause
-----

Each drawn unit is a device of its own in Magic's netlist, with the kit's r3_cmc model and a
floating net for its body, and the variant's chain held 191 rppd devices against 26 in the
schematics. Leaving one cell out of the extracted set at a time showed where the time went:
5.6 s for the bias divider and 4.1 s for stage 2's network. The floating body nets cost
about 1.5 s of the 11 s.

Merging each chain of units back into one device, with the capacitance at its joints moved
to the chain's ends, brought the evaluation back to 14.8 s but moved the trim gain by 2.6%
(109.0 against 106.2), because the capacitance on the joints of R3 and RF is part of their
response near ota1's and ota2's crossovers. That reduction was dropped.

Fix
---

Fewer and longer units where the matching allows it. The bias divider is now 16 bars of
243 um (two a resistor, U L L U groups), and stage 2's network 13 and 8 units of 72.6 um
(G2 = 2.625 in place of 2.619 with 34 and 21). The cells with few units stay as drawn. The
variant's chain now holds 93 rppd devices, and the same evaluation takes 16.9 s, with a gain
of 109.16 against 110.38 from the schematics of the same tree.
