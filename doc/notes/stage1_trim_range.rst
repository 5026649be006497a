stage1: trim range short at the low-RC corner
=============================================

The first trim bank added 4% of the code-0 capacitance per LSB. Stage 1's centre then
spanned 252 kHz (code 0) to 181 kHz (code 15) at tt, 27 C, 3.3 V (``stage1_ac.sp``,
schematic), a ratio of 1.39 against 1.6 for the capacitance. ota1's finite gain-bandwidth pulls the centre down
more at high f0, and that compresses the range. With the fast_hot devices, rppd and
cap_cmim at the tester's condition, code 15 still left the centre at 216 to 223 kHz,
so the trim could not reach 210 kHz.

The fix lowered the code-0 capacitors and made each LSB about 6% of them. With the values
of that time the centre then spanned about 271 to 170 kHz at tt (``stage1_ac.sp``,
schematic). For the final values ``scripts/stage1_corners.py`` finds the peak-gain code
from 3 (wcs rppd and cap_cmim) to 14 (bcs), with 7 at typical, and each trimmed centre
within 1.6% of 210 kHz at 27 C (schematic). Half a step is now about 1.5% of f0, inside
the 2% line of the f0 budget.
