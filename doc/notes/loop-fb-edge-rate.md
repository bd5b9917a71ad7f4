# Loop: the fb edge twice as slow as the ref edge at the pfd

**Run.** The whole transistor loop (loop bench, `benches/loop.py --local`, schematic) with
the reworked pump: settled, but to t(fb) - t(ref) = -9.3 ps at tt and -16.4 ps at slow
(mean of the last 10 cycles), where the pfd and pump's own offset deck (both inputs
through ref_buf-like edges) reads a few ps.

**Cause.** The time error is read where the edges cross vdd/2 at the pfd's inputs; the
pfd acts where its input devices turn. The fb edge rose in 93 ps (20-80 %) at tt and 126
ps at slow, the ref edge from ref_buf into the same kind of load (pfd input, a div4_tspc
clock, ~60 um of route) in 43 ps and 60 ps. The slower edge reaches the pfd's trip point
at a different time from its 50 % point than the faster one (18.6 ps against 9.0 ps from
35 % to 50 % at tt, 25.6 against 12.5 at slow), which the loop cancels with a phase
offset.

**First fix, at the wrong depth.** div8_tspc's out inverter was sized as ref_buf's output
(nMOS 2 um, pMOS 4 um). The loop then settled to +0.6 ps at tt and -5.9 ps at slow, but
fb still rose in 72 ps against ref's 42 ps at tt (101 against 58 at slow): the inverter's
input q3b falls through stage 3's minimum output stage (two 0.5 um nMOS in series) into
the wider inverter's 6 um of gate. What was left of the edge mismatch now cancelled part
of the pump's own offset at tt.

**Fix.** Stage 3's output stage at stage 1's sizes (pMOS 2 um, nMOS 1.5 um in series): fb
rises in 48 ps against ref's 42 ps at tt (66 against 58 at slow). The loop settles to
+7.6 ps at tt and +4.0 ps at slow (10 and 9 cycles; mean of the last 10 of 61 cycles),
still falling by ~0.1 ps a cycle: the slow tail of the loop filter's zero (R C1 = 220 ns,
54 cycles) has not run out after 60 cycles. A fit of a constant plus that exponential to
cycles 30-60 of CI's sign-off run (the loop bench's err_end_est_ps) puts the end value at
+1.9 / +1.8 / -0.2 ps (tt / slow / fast; an extrapolation, not a longer run), within the
offset deck's few ps.
