# pfd: the phase slide read the detector's state at the first cycle's own edge

**Run.** `benches/pfd_slide.py --corner slow` on the static NAND detector (schematic,
2026-12-23).

**What it showed.** The fb-fast slide at slow read a worst deviation of 99.97 % of a
period and no lost edge. The first cycle alone was off by a whole period, and one cycle at
the slip read -0.81 against an ideal of 0.

**Cause.** Both ideal detectors started from the state read off the outputs at the first
counted reference edge plus the detector's delay. With fb leading, dn was on there and up
was just rising for that very edge (its delay was 0.3 ps below the median), so the state
read "both on" and the ideals started one edge ahead of the detector. The count of lost
edges starts each cycle afresh at a quiet instant, so it was right.

**Fix.** The ideals start at a quiet instant in the reference period before the first
cycle (the middle of its longest gap between input edges), from the state read there.
A test renders an ideal detector with up and dn delays 4 ps apart, which the former start
read as 100 % off. The same data then read 11.50 and 11.20 % at slow.
