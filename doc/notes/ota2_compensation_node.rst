ota2: singular matrix at the compensation node
==============================================

The first cut of ota2 had its nulling resistor on the output side (OUT, rppd, Z,
cap_cmim, X). At fast_hot the operating point of the open-loop testbench
(``ota2_open``) fell back to gmin stepping and ngspice reported a singular matrix
at node Z, which the project's run script rightly treats as a failed run. The
rppd model printed ``V(i2,c) voltage is greater than specified by vmax`` in the
same Newton steps, so we read it as the resistor losing its conductance during a
wild iteration, which leaves Z held by a capacitor alone.

We moved the resistor to the X side (X, rppd, Z, cap_cmim, OUT). The loop is
electrically the same, and the run at all three corners is now clean. Gain,
GBW and phase margin moved by less than 1% (same testbench, schematic).
