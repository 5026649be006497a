modin layout: clock logic list behind the schematic
===================================================

The layout script of modin places the clock logic from a list of devices at its
top, one entry a transistor with its drain, gate and source nets. While the
layout was drawn, the NOR latch in the schematic was changed so that the clock
input drives the PMOS at the output and the fed-back phase the one at VDD (see
"No operating point and stopped transients at -40 C and high supply"). The list
still had the old order.

The match in ``signoff extract signoff/modin.toml modin`` failed on the nets
clk_b, late1 and late2: netgen found the same devices and the same fanout on
every net, but the two PMOS of each NOR stack had their gates exchanged. We
edited the four NOR PMOS entries of the list, rebuilt the GDS and the match
passed. Any change to the clock logic in the schematic needs the same edit of
the list, and the match is the check that catches a missed one.
