stage1: trim range short at the low-RC corner
=============================================

The first trim bank added 4% of the code-0 capacitance per LSB. Stage 1's centre then
spanned 252 kHz (code 0) to 181 kHz (code 15) at tt, 27 C, 3.3 V, a ratio of 1.39
against 1.6 for the capacitance. ota1's finite gain-bandwidth pulls the centre down
more at high f0, and that compresses the range. With the fast_hot devices, rppd and
cap_cmim at the tester's condition, code 15 still left the centre at 216 to 223 kHz,
so the trim could not reach 210 kHz.

The fix lowered the code-0 capacitors and made each LSB about 6% of them, so the centre
now spans about 271 to 170 kHz at tt. The nodal model set the new values and
``scripts/stage1_corners.py`` checked them on transistors: the peak-gain code runs
from 4 (wcs rppd and cap_cmim) to 13 (bcs), with 7 at typical, and each trimmed centre
lies within 2.3% of 210 kHz at 27 C. Half a step is now 1.5% of f0, inside the 2% line
of the f0 budget.
