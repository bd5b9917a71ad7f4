# out_buf: swing lost stage by stage at the slow corner

**Run.** tb_out_buf at slow (ss, 1.14 V, 125 C, res/cap wcs; schematic). The three-stage
buffer had a 3 um / 450 Ohm input stage, a 20 um / 160 Ohm second stage (130 Ohm
before) and a 40 um / 70 Ohm driver on 105 units.

**What it showed.** 0.32-0.37 V pp differential at 8.0 GHz into 200 fF, barely above the
0.3 V floor (0.54-0.61 V at tt). The peak differential swing fell at each stage:
0.30 V, then 0.27 V, then 0.19 V.

**Cause.** At ss and 125 C each stage's gain at 8 GHz was below 1. The pairs ran at
Vov ~0.3 V with their load poles near 8-10 GHz, so none of them steered its tail fully,
and the driver only followed its input.

**Fix.** A 3.5 um input pair (the tank load rises to ~9 fF a side, inside the ~10 fF
budget), a 193 Ohm second-stage load, and a 48 um driver on 110 units with an 83 Ohm
load. Slow now gives 0.458 V pp differential at 8.0 GHz and tt 0.738 V, for 11.9 mW at
tt (tb_out_buf).
