# pfd: the pair NAND delayed the output of the side set second

**Run.** The design deck of "pfd: the two latches cleared at times that followed the
phase error" (fb late by dt from -30 to +30 ps, tt, schematic) on the static detector
with its final output stage, and tb_pfd at tt.

**What it showed.** The output of the side that set second rose 2 ps later than that of
the side that set first, so net width less dt went from +0.3 to +5.9 ps over the sweep:
9 % extra gain through zero (tb_pfd dead zone -2.4 ps, largest net error 7.4 ps).

**Cause.** The pair NAND (q of both sides) falls while the second q is still rising, and
its gate-drain capacitance (a 1 um pMOS and two 1.5 um stack devices on each q) pulls
back on that q. The first side's q rose with pair still high.

**Fix.** The pair NAND drives only the reset NAND, so it was cut to a 0.5 um pMOS and
0.75 um stack devices. Net width less dt then went from +2.2 to +4.2 ps over the sweep,
and tb_pfd gives a dead zone of -0.7 ps and a largest net error of 4.6 ps at tt. The
reset path grew by ~20 ps.
