# pll_ctrl: rail glitches at handover

**Run.** Logic bench, lock_sweep case at 240 MHz, on the synthetic test parameters with a
stand-in for the plant model written for that run (the plant model was not yet in the
project). The first version of the check judged vlo and vhi at every cycle of a window.

**What it showed.** The loop locked in its first check window (count 256, vctrl settled
at 0.481 V), but that window was marked as railed, so lock came one window late: 32.32 us
from reset instead of 28.06 us. A search ending at code 0 would then flag lock at about
36.9 us, past the specification's 35 us.

**Cause.** The pfd is released half a reference period away from the first fb edge, so the
first pump pulses are up to ~2 ns long. The pump current into C2 (0.75 pF, with R in
series to C1) lifts or drops vctrl by several hundred millivolts for a few nanoseconds,
past 0.3 V or vdd - 0.3 V. A synchroniser that samples on the wrong cycle catches it.

**Fix.** The comparators are judged at the end of each window only. A railed loop is
railed continuously, so it is still caught at the end of its window, and the first
window after a handover ends 4.3 us after the pull-in (~0.7 us). The same rule drops lock
for a loop that rails while locked, at the end of that window.
