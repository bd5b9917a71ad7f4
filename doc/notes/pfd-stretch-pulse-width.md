# pfd: the output stretch depended on the pulse width

**Run.** tb_pfd at tt, schematic, with the output pulses stretched by a delay line of two
alike slow inverters (L = 0.3 um) and s = NAND(g, g delayed).

**What it showed.** The net width (up less dn) grew at about 1.8 times the phase error
near zero (+18.5 ps at dt = +10 ps, +90 ps at +50 ps) and sat 40 ps above dt from 100 ps
on.

**Cause.** The later side's set pulse is short (about three gate delays). The slow
inverters did not swing fully within it, so that side's stretch was shorter than the
earlier side's, and the difference added to the net width.

**Fix.** The delay acts on the trailing edge only: the first inverter has a strong
pull-up and a weak, long pull-down, the second a strong pull-down and a weak, long
pull-up. A short pulse then gets the full stretch. tb_pfd gave a net width within a few
ps of dt around zero afterwards.

**Status.** This change is not in the design yet: with the dynamic pfd the wider up switches raise the static offset, and with the static pfd the model disagrees with the transistor loop by more than 20 % at slow (review table, L-4 and L-5).

**Status (static NAND detector).** The detector now in the design has no output stretch:
its delay is the reset path itself, which acts on the pair signal. That signal stays low
until the clear, so it always swings fully, and the net width follows dt at 10.2-10.3 ps
per 10 ps through zero at tt, slow and fast (tb_pfd, 2026-12-23).
