What the extraction of ota1 holds
=================================

Two things in Magic's netlist of ota1 were seen while the block was drawn. Neither
changes a row, and neither has been traced further.

- VBP has 138 fF to VDD. That is 87.4 aF/um2 over the 960 um2 of gate of XMT and XM7 plus
  their gate perimeter, so Magic seems to count poly over the n-well as wiring capacitance
  where the MOS model already holds part of it. The row it could touch is pm_stage1, and
  VBP is a bias line with 0.5 pF of decoupling in the bias block.
- The body of the nulling rppd comes out as a net of its own (4.1 fF, tied to ground
  through 1e15 ohm), so that capacitance is not counted on X or Z.
