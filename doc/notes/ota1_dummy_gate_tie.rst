ota1 layout: Metal1 notch at the dummy gate ties
================================================

The row-end dummies of ota1's input pair have gate, source and drain on TAIL, so
each dummy's source and drain strips are joined to its own Metal1 gate bar. The
gate bar only spans the poly fingers, and the outer strips sit outside them. In the
first layout every strip was extended straight to the bar's height, so the two outer
extensions ended 0.16 um beside the bar's ends, and the kit's DRC deck reported eight
M1.b violations (Metal1 space 0.18 um), two at each dummy.

We now widen the dummy's gate bar on Metal1 across all of its strips before the
strips are extended to it. The pair devices themselves are not changed, and DRC then
reported no violation with the LVS match unchanged (15 devices, the shorted dummies
dropped).
