# pfd: reset pulse of ~0.5 ns and misaligned complementary outputs

**Run.** The first pfd version into 45 fF / 15 fF output loads, tt, schematic (a design
deck, the forerunner of tb_pfd).

**What it showed.** Minimum up/dn width (the reset pulse) ~330 ps at tt with ~0.35 ns
output rise times; up and upb crossed 64 ps apart; the dynamic node b sat at 0.8 V in
the operating point.

**Cause.** The output inverter (2 um pMOS) drove the up pin through the always-on gate
and the upb inverter's input: the up edge was slow and early against upb. Two delay
inverters of L = 0.4 um lengthened the reset, and b had nothing to hold it between edges.

**Fix.** Output inverter 6/3 um, upb inverter 6/3 um, gate 3/1.5 um (crossing within
~8 ps), reset clearing devices wider, the two delay inverters removed (the reset loop
alone gives 212 ps at tt, 157 ps fast, 298 ps slow in tb_pfd), and a weak pull-up on b.
tb_pfd: no dead zone (net width tracks dt within a few ps through zero).

**Status.** The dynamic cell has left the design. The static NAND detector has neither
delay inverters nor a dynamic node; its reset path (three gates) gives a reset pulse of
276 ps at tt, 386 ps at slow and 204 ps at fast (tb_pfd, 2026-12-23).
