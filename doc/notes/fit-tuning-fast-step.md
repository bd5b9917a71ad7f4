# model fit: a single control step read a bent curve at slow

**Run.** The model bench's tuning part at slow (schematic), the control's source stepped
from vdd to 0 V in one step after the swing had settled.

**What it showed.** Bands 6, 7 and 10-15 failed the curve's scatter check (0.020-0.033 %
of f about the local quadratics against 0.02 %): the first cycles after the step read a
higher frequency at a lower control than the held samples above them.

**Cause.** Right after the step the varactors' control falls ~0.15 V in one tank cycle
(the gate node's RC is ~1 ns), faster than the swing and the tail's bias can follow, so
those cycles are not on the settled curve. At slow the swing settles slowest.

**Fix.** The source steps down in three equal steps (vdd to 2/3, 1/3 and 0 of vdd, after
0.7, 0.7 and 1.6 ns), so the control moves at most ~0.06 V a cycle. Every band at tt,
slow and fast then scatters by at most 0.014 % about its curve (tuning part, design runs,
schematic). The sweep now ends ~0.15-0.2 V above 0 V instead of ~0.08 V.
