# vco_core: the pair lost gm/G on narrow fingers with the RF model

The oscillator in `circuits/` is not this redesign: the start-up redesign (band-switched tail, 48 um pair in 16 um fingers, ~20 kOhm bank bias, 0.8 % bank step) is kept out of the design because of the drift and stress figures below, and the start-up row stays open.

**Run.** `benches/vco_start.py --local slow` with a 0.35 nH tank and an 84 um pair, where
only the number of fingers was changed (schematic, RF model on the pair and varactors).

**What it showed.** The band 15 loop gain was 0.97 with 84 fingers (1 um), 1.05 with 42,
1.14 with 14, 1.16 with 4 and 0.91 with 2 (42 um fingers). The standard model hardly
changes with the finger count.

**Cause.** The RF model adds per-finger parasitics, whose loss is largest on many narrow
fingers. Very long fingers lose gm again through gate resistance along the finger.

**Fix.** The pair uses three 16 um fingers a side. The varactors stay at 2 um fingers,
because the same change moved their loss by less than 2 %.
