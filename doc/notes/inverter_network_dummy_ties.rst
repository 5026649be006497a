inverter_network layout: dummy segments tied through the substrate
===================================================================

The resistor row of inverter_network ends in a dummy rppd segment on each side,
with both of its contacts on VSS. In the first layout the upper contact of each
dummy ran up to the substrate-tie rail above the row on Metal1, and the lower
contact sat on a small ptap1 pad of its own. DRC passed, but the match in
``signoff run signoff/inverter_network.toml --only drc,lvs,pex`` failed: the
devices at (0.25, 48.65) and (33.85, 48.65), the two dummies, reached the rest of
their net only through the substrate. ``signoff extract`` had written the netlist
of the same layout without a complaint.

The lower pads joined VSS through the substrate alone, and the match does not
count that as a connection. We removed the pads and strapped each dummy's lower
contact up to the rail on Metal2, over the dummy itself. The match then passed
with the shorted dummies dropped, and lpf's row is tied the same way.
