ota2 layout: TopMetal1 notch beside the Miller cap's strap
==========================================================

Z reaches the top plate of ota2's Miller capacitor (XCC) through a via stack above
the nulling resistor's last segment and a TopMetal1 strap, as in ota1. The strap runs
0.7 um above the MIM, to keep MIM.e, and turns down onto the plate. In the first
layout the downward part started 0.5 um inside the MIM's left edge, so the
horizontal part, the downward part and the plate's own TopMetal1 enclosed a slot
0.64 um high and 0.56 um wide. ``signoff run signoff/ota2.toml --only drc,lvs,pex``
reported one TM1.b violation there (TopMetal1 space or notch, 1.64 um), while LVS
passed.

The slot is a notch of one TopMetal1 shape, so moving the strap up by the 1.64 um
would also have cleared it. We kept the strap's height and start its downward part
at the plate's left edge instead (the left edge of the kit cell's TopMetal1, or of
the MIM less 0.06 um, whichever is further left), which leaves no slot for any size
of the capacitor. The same run then reported no violation, and LVS still matched.
