# pfd: the dynamic cell lost a reference edge half a nanosecond after a reset

**Run.** A step deck (design aid, not kept) on the dynamic precharge pfd at tt, schematic:
ref and fb through a ref_buf each, fb aligned for four cycles and then late by T - d, so
that an up pulse of nearly a period is reset by the fb edge and the next ref edge comes
d later. d was stepped from 250 to 700 ps, and the mean of up and dn over the last two
cycles was read.

**What it showed.** Every ref edge that came 500 ps or less after the resetting fb edge
was lost, and the detector went on with dn pulses of d plus its reset instead of up
pulses of nearly a period. From 550 ps on, the ref edge was seen. Sliding the phase over
whole cycles gives the same loss once a slip (the mean output over a beat was 0.39 of a
period against 0.5).

**Cause.** The dynamic cell could not see a new edge until its precharge node was
recharged, and that waited for the whole reset loop (NAND, NAND, clearing of both nodes,
the output stage) and then for the input's own low phase. The cell was blind for about
twice its 250 ps reset.

**Fix.** The pfd is now a static NAND-gate tri-state detector. Its reset frees the set
gate of a side whose input has already fallen at once, without waiting for that side's
latch, and the outputs are stretched after the reset loop rather than inside it. The
phase slide (benches/pfd_slide.py, fb 1 % fast and 1 % slow over 110 cycles each)
compares every cycle with the ideal detector on the same edges and finds no edge lost
after the reset at tt or slow (worst deviation of a cycle 14.4 % and 16.0 % of a period,
from edges that arrive while both outputs are on). Two earlier static versions were no
better than the dynamic cell: a pair of NAND flip-flops with a delayed clear (780 ps
from the edge to the clear's release at tt) and a latch detector whose outputs and
input gate both waited for the latch (500-550 ps blind at tt).

**Status.** The static pfd is not in the design yet. In the closed loop (loop bench design
runs at tt, slow and fast) the model on the loop's own fit disagreed with the transistors
by 22.9 % and 24.4 % at slow (filter R 9.2 and 10 kOhm, Icp0 = 5 I_R), over the 20 % row,
so `circuits/pfd.sp` is still the dynamic cell and the case stays open. On the pump as
built the loop bench at slow reads 20.15 % with the static pfd (see "pfd: the static
detector on the pump as built missed the model row by 0.15 % at slow").

**Status (static NAND detector).** `circuits/pfd.sp` is now a static NAND detector, a new
cell rather than the one above: its reset path is the delay, and an edge that comes
while the clear is on sets its side when the clear ends. tb_pfd finds the blind time
after a reset at 209 / 292 / 151 ps against a reset pulse of 276 / 386 / 204 ps at tt /
slow / fast, and `benches/pfd_slide.py` counts no edge lost after the reset at any of
the three (worst deviation 8.07 / 11.50 / 6.21 % of a period; 2026-12-23, schematic).
The loop bench at tt reads model_error_pct 12.99 with it (see "pfd: the static detector
on the pump as built missed the model row by 0.15 % at slow"); the model does not yet
carry the cell's reset and blind time.
