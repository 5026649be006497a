ota1 layout: top-plate strap too close to the MIM edge
======================================================

The Miller capacitor of ota1 (XCC) has Z on its top plate, and Z comes from the
upper end of the nulling resistor beside it. In the first layout a TopMetal1 strap
left the via stack on the resistor's end, ran along the capacitor's upper edge and
turned down onto the top plate. The strap ran 0.03 um above the MIM layer, and the
kit's DRC deck reported MIM.e (TopMetal1 at least 0.6 um from MIM) at the corner
where it passed the capacitor.

A TopMetal1 line may cross the MIM edge to reach the plate, but any TopMetal1 beside
the MIM must keep 0.6 um. We raised the via stack and the horizontal part of the strap
to 0.7 um above the MIM, so only the short vertical part crosses the edge.
``signoff run signoff/ota1.toml --only drc,lvs,pex`` then reported no violation.
