# Loop: the fb edge twice as slow as the ref edge at the pfd

**Run.** The whole transistor loop (loop bench, `benches/loop.py --local`, schematic) with
the reworked pump: settled, but to t(fb) - t(ref) = -9.3 ps at tt and -16.4 ps at slow
(mean of the last 10 cycles), where the pfd and pump's own offset deck reads a few ps.

**Cause.** The time error is read where the edges cross vdd/2 at the pfd's inputs; the
pfd acts where its input devices turn. The fb edge from div8_tspc's output inverter
(nMOS 1 um, pMOS 2 um) rose in 93 ps (20-80 %) at tt and 126 ps at slow, the ref edge from
ref_buf (nMOS 2 um, pMOS 4 um) into the same kind of load (pfd input, a div4_tspc clock,
~60 um of route) in 43 ps and 60 ps. The slower edge reaches the pfd's trip point at a
different time from its 50 % point than the faster one (18.6 ps against 9.0 ps from 35 %
to 50 % at tt, 25.6 against 12.5 at slow), which the loop cancels with a phase offset.

**Fix.** div8_tspc's out inverter is sized as ref_buf's output (nMOS 2 um, pMOS 4 um):
the two edges match by construction over the corners. The same loop at tt then settled
to -2.2 ps (10 cycles), from -9.3 ps.
