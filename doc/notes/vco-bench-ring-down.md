# vco bench: a decaying tank passed as a tuning curve

**Run.** The VCO bench as it stood, read against a tank at gm/G 0.95 (slow, RF model).

**What it showed.** The bench read only frequencies. A tank that rings down from the
start kick still crosses zero at its own frequency, so range, overlap and Kvco came out
normal while ~26 % of the kick was left at the last level.

**Cause.** No figure looked at the amplitude.

**Fix.** Each band now prints its settled swing (`swing_v_bN`, the differential peak, the
smallest over the staircase levels) and its growth over the railed level (`growth_bN`,
the swing over the last 1 ns before the staircase over the swing 1.5-2.5 ns after the
kick, both at the same control). A band whose growth is under 0.9 fails the bench. The
kick leaves the tank below its settled swing, so a band that holds its swing reads
0.99-1.0 and a ring-down reads ~0.4-0.6. `swing_min_v` gives the smallest swing over the
bands.
