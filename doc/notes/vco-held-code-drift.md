# vco_core: the held-code drift left the control window

The oscillator in `circuits/` is not this redesign: the start-up redesign (band-switched tail, 48 um pair in 16 um fingers, ~20 kOhm bank bias, 0.8 % bank step) is kept out of the design because of the drift and stress figures below, and the start-up row stays open.

**Run.** `benches/vco_drift.py --local --process tt` (schematic) on the design with the
band-switched tail and the ~0.8 % bank step.

**What it showed.** margin_min_steps_tt = -0.14 (the previous design: +0.36). Bands 3, 4,
5, 6, 8 and 10 each have a target that leaves the window by 0.02-0.14 step, nearly all
chosen at -40 C and 1.26 V and run at 125 C and 1.14 V. The largest pull from mid-rail is
1.50 steps (previously 1.01) and the largest drift of a held band at mid-rail 0.69 step
(previously 0.21).

**Cause.** Two things add. The bank step fell from ~1 % to 0.66-0.85 %, which was done to
keep the fixed MIM's share at 55 % with a wider pair. One tap count (1/256) is now ~0.5
step instead of ~0.37, so the search leaves more for the varactor. The tank also drifts
more in absolute terms: band 8 at mid-rail moves +31 MHz from (-40 C, 1.26 V) to
(125 C, 1.14 V), ~21 MHz of it from the supply (-176 MHz/V at mid-rail) and ~10-14 MHz
from temperature, against ~16 MHz before.

**Fix.** The replica's followers now run at 2-11 uA, against 1-3 uA (pull-ups of ~10 kOhm in place of
~61 kOhm). Their |Vgs| then falls less with temperature than the varactor's own step,
so the varactor's bias rises a little when hot, which adds capacitance where the rest of
the tank loses it. The held-code run at tt reads -0.142, -0.010 and +0.034 step with
pull-ups of 61, 20 and 10 kOhm, and ss reads +0.041 with 10 kOhm. The ff process still
misses: -0.289 step (band 8, chosen at -40 C and 1.26 V, run at 125 C and 1.14 V, a pull
of 1.77 steps), and -0.231 with ~5 kOhm pull-ups, which were not kept. The row stays
unmet at fast. A tail that tracks the pair's gm would
make the tank swing less for the same loop gain and widen it.

Tried first, without success: a tail conditioner inside the core (a degenerated mirror
that makes the tail follow sqrt(I_R / beta) / R) gave -0.18. A 42 um varactor (+17 %)
needs ~1 point more of the tank than the MIM's share can give at fast.
