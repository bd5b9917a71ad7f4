# Model fit: the dynamic pfd's output stood at mid-rail near its blind time

**Run.** The blind-time deck at tt on the dynamic pfd, band 7 and 0.546 V, with 0.6 ns
input pulses and the probed output read 0.5 ns after the new edge (design run,
schematic), fine sweep from 500 to 600 ps.

**What it showed.** At 520 ps the fit stopped: up stood at 0.59 V half a nanosecond after
the ref edge. Up rose slowly from 0.02 to 1.03 V over 500 ps and fell again when ref went
low.

**Cause.** Near its blind time the dynamic cell evaluates from a half-charged precharge
node. Its output node then falls slowly, and the evaluation stops as soon as the input
falls, which a 0.6 ns pulse did before the output had settled.

**Fix.** The probing pulse lasts 1.2 ns and the output is read 1 ns after the new edge,
above mid-rail for seen. The sweep reads 529 ps in both orders at tt.
