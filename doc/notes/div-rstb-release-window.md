# div8_tspc: a reset released just before a clock edge

**Run.** tb_div8_tspc at slow (schematic), first version of the deck: copy B released rstb
0.75 of a clock period after a rising clk edge (0.13 ns before the next one, fin =
1.96 GHz).

**What it showed.** Copy A (released 0.25 period after an edge) gave its first out edge on
the 4th rising clk edge after release; copy B on the 5th. Copy B's edges were clean (the
same deck with three extra measures): its first out pulse was 4.09 clock periods wide and
the next rise came 8.01 periods later, and q1b stayed at 1.14 V from the release to the
first clk edge. Only the count differed.

**Cause.** After rstb rises, rst (an inverter) must fall and y1 must precharge through PR_1
and P3_1 while clk is still low before stage 1 can toggle. At slow that takes more than
the 0.13 ns copy B left (the rstb source's 1 kOhm into the rst inverter's gates, the
inverter, the series pMOS pair). A release inside that window lets the next clk edge pass,
and the first edge counted is the one after: a setup window on rstb, as any synchronous
reset has. Outside it the count is fixed.

**Fix.** None in the circuit: the count is fixed for a release well before a rising clk
edge (0.23 ns at slow in the deck), and for one inside the window it is one period later,
with clean edges either way. The logic releases div_rstb on a reference edge, asynchronous
to the /4 clock, so the first fb edge after release comes on the 4th or 5th clk edge (at
1.96 GHz, 0.5 ns apart); the pfd is released only after that first fb edge (architecture
document, "Budgets", Relock), so the loop sees no stale edge. The deck now releases copy B
at 0.55 period (clk low, 0.45 period before the next edge), outside the window at every
corner run, and both copies print 4.
