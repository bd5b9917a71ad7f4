# div2_cml: the second stage fails on a slow clock at the fast-and-hot crossing

**Run.** `benches/div_fmax.py tb_div2_cml` at the fast-and-hot crossing (ff, 1.14 V, 125 C,
res/cap bcs), low-end points 1.0-6.8 GHz (schematic). The same points at tt, slow, fast
and slow-and-cold all divide from 1 GHz.

**What it showed.** At 1.0 and 1.2 GHz in, the first stage divides (ratio 2.000) but the
second does not: its output runs faster than its clock (ratio 0.29-0.49). From 1.5 GHz up
both divide.

**Cause.** A sine clock crosses balance slowly at low frequency: for a while both clock
devices of each latch conduct alike, so master and slave are both partly transparent and
the signal races once round the loop. In the first stage this shows as a notch in the
middle of each output half-period (a 1 GHz run, waveforms); the notch is in the second
stage's clock, and at this crossing, where the latches are fastest relative to that slow
edge, the second stage's loop follows it and free-runs. A clock of 3.4 GHz and up (the
first stage's output over the band) crosses balance fast enough at every corner.

**Fix.** None needed in the circuit: the band's low end is 6.8 GHz in (3.4 GHz into the
second stage), 4.5x above the failing point. The lower limit of the static divider here is
that of its sine-driven clock, not of its latches, and is recorded on the design page:
1.0 GHz divides at tt, slow, fast and slow-and-cold, 1.5 GHz at fast-and-hot.
