# coil: coupled halves wired against each other

**Run.** An AC impedance check of the first tank (pair off, code 7, tt; schematic):
the coil as two 0.2667 nH halves with k = 0.5, the n half written `L2 n b`.

**What it showed.** The tank resonated above 12 GHz instead of near 7.8 GHz.

**Cause.** A SPICE K element adds flux when both currents enter the first-named node
of their inductors. With `L2 n b` the differential current enters L1 at p but leaves
L2 at n, so the mutual term subtracted: 2 * 0.2667 nH * (1 - k) = 0.27 nH.

**Fix.** The n half is written `L2 b n` (series R between ct and b), so the differential
inductance is 2 * 0.2667 nH * (1 + k) = 0.80 nH; the same check then resonated at
7.81 GHz at code 7.
