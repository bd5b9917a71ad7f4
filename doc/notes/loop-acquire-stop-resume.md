# acquisition bench: a stop and resume moves the transient

**Run.** The acquisition deck (`benches/tb_loop.sp` from the handover, as
`coquel/acquisition.py` writes it) at slow, band 0, a fixed 250 MHz reference, hold and
pfd_rstb released at 60.5 ns, schematic with the extracted bank (design runs of
2026-12-23). Each time one transient ran straight and one cut with `stop when` and
`resume`, side by side, with a `wrdata` of the saved vectors at every cut: to 110 ns cut at
80 and 95 ns, and to 66 ns cut at 62.9 and 64.9 ns. A small nonlinear LC deck was tried
first.

**What it showed.** A condition on the time itself (`stop when time > 5n`) adds a time
point there: the small deck's cut run had a point at exactly 5 ns that the straight run did
not have, and every step after it moved. With the condition on a node that follows the
time (`vclock clock 0 pwl(0 0 1 1)`, `stop when v(clock) > T`), the small deck's cut run
matched the straight one to the last digit, but the PLL deck's did not. Its time points
stayed the same (26,615 rows to 66 ns in both), but the node voltages moved by about 1 nV
at the first point after the cut at 62.9 ns and by up to 0.2 uV on fb within 3 ns. The cut
at 80 ns, just after a reference edge's breakpoint, moved refb by 3e-8 V at the second point
after it. ngspice reported the first pause of each run as "Too many iterations without
convergence" and the second as "pause requested".

**Cause.** ngspice's `resume` does not carry the transient on exactly: the first point after
a pause solves to a slightly different answer, inside the tolerances, and the run goes on
from there. The cause inside ngspice was not traced further.

**Fix.** The acquisition run is one transient, to 1.5 us after the release plus the 20
cycles that show a lock holding, and it is judged after it ends. While it runs it shows the
simulated time only. `tests/test_acquisition.py` holds the deck to a single `run` with no
`stop` or `resume`.
