# vco_core: a wide pair in a re-balanced tank does not start band 15 at slow on the RF model

**Change.** The pair goes from 36 um in 18 fingers to 60 um in 6 fingers of 10 um. On the
RF model a 10 um finger loses the least gm to its gate and junction networks, and the
wider device gives more gm at the same tail current. At slow it adds ~47 fF across the
tank (131 fF with the tail on against 84 fF). To hold the fixed MIM's share at fast, the
tank is scaled up around the extra capacitance: the coil goes from 0.50 to 0.433 nH
(halves 0.1443 nH, 1.067 Ohm each, so Q stays 10 at 7.84 GHz, and 8.1 fF of oxide) and the
fixed MIM from 12.95 um to 13.9 um a side. At fast, code 8, this keeps the small-signal
share of the MIM at 51.8 % and the resonance within 0.2 % of the present design (start-up
bench's deck with sense sources, design run, extracted bank). The tail stays on I_R.

**Figures.** `benches/vco_start.py --local CORNER` (design run, extracted bank):

| corner | loop_gain_min (band) | band 0 / 7 / 15 | oscillator current (mA) |
|---|---|---|---|
| tt | 1.619 (7) | 1.641 / 1.619 / 1.623 | 9.28 |
| slow | 1.180 (15) | 1.305 / 1.214 / 1.180 | 8.37 |
| fast | 1.898 (0) | 1.898 / 1.945 / 1.994 | 10.45 |

**Why it was not kept.** Slow stays under 1.5. The smaller coil loses 15 % more, which
takes back about a quarter of what the wider pair gives: the same pair in the 0.50 nH tank
reads 1.270 at slow, band 15. Fast, where the row already holds, gains most. The vco bench
and the drift run were not run, since the row is not met.
