lpf: singular matrix while the demodulator is off
=================================================

The low-pass is a chain of rppd segments ending on a differential capacitor and
the 2 pF output loads, so it has no DC path of its own. Its only path is through
whichever demodulator switch is on. In the first Newton steps of an operating
point every node starts at 0 V, all switches are off and the whole chain floats.
At slow_cold the testbenches ``stage2_ac`` and ``inverter_ac`` fell back to gmin
stepping and ngspice reported a singular matrix at the low-pass's inner node P2.
The operating point it reached was right, but the run counts as failed.

We kept the block as it is, because on the chip one switch is always on outside
the non-overlap gaps, and shunted every node with ``.options rshunt=1e12`` in the
testbenches that load stage 2 with the demodulator and the low-pass. At 1 Tohm
the shunt is far below anything it sits beside (the VCM divider's 0.5 Mohm is
the highest impedance in these testbenches). Any deck that includes the
low-pass can meet the same warning and needs the same option.
