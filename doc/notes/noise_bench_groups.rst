noise: ota1's share counted with the passives
=============================================

The first noise bench at tt printed a share of 33.4 nV/rtHz for stage 1's passive
parts and none for ota1. Its group for ota1 looked for instance ``xota1``, while
stage 1 names the OTA ``XOTA``, so every ota1 generator fell into the next group.

The groups now follow the instance names of ``spice/stage1.spice``, and R1, R2, R3 and
the divider's DC path have a share each. Read again from the same run (tt, schematic), the shares
at 210 kHz were R2 21.3, ota1 18.6, R1 14.6, bridge 12.9, R3 9.0 and DC path 4.4 nV/rtHz,
within 1 nV/rtHz of the nodal model's figures for the same point.
