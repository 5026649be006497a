modin layout: well tie too close to the n-well edge
===================================================

The clock logic of modin has its NMOS row, a substrate tie, the n-well with its
well tie (ntap1), and the PMOS row, stacked in that order. In the first layout
the n-well started 0.7 um above the substrate tie, which the substrate-tie rule
NW.f1 asks for, and the well tie sat 0.3 um inside it, about the enclosure the
ntap1 PCell draws on its own. The kit's DRC deck then reported one NW.e1
violation at the well tie: inside thick oxide an N+ well tie must be 0.62 um
inside the n-well, not the 0.24 um that a thin-oxide tie needs.

Because the whole block lies under one thick-oxide region, every tie takes the
thick-oxide rules. We moved the well tie up to 0.65 um inside the n-well and the
PMOS row up by the same amount, so the block grew by 0.3 um in height. The
substrate tie keeps 0.7 um to the n-well, which meets NW.f1 (0.62 um), and the
tie's buried n-layer stays more than 0.5 um from every P+ area (NBL.f).
``signoff run signoff/modin.toml --only drc,lvs,pex`` then reported no violation.
