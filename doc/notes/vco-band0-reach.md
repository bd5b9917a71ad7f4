# vco_core: band 0 reached less than one step above mid-rail

**Run.** The vco bench at tt (schematic), all 16 bands, varactor 4 x 18 um / 0.2 um, the
replica's followers 16 um wide.

**What it showed.** reach_up_steps_b0 = 0.96 (below the +-1 step asked at every corner),
rising to 1.38 at band 15; Kvco's peak sat at 0.50 V in band 0 (mid-rail 0.60 V).

**Cause.** A step grows as f^2 towards band 0 (a fixed bank capacitance in a smaller
tank), while Kvco in MHz/V stays nearly flat across the bands: the tank swings more in the
high bands, which widens the varactor's large-signal C-V step. So band 0 has the fewest
steps of reach, and the transition sat ~0.1 V low, which cost the upper side most.

**Fix.** Followers of 10 um (their |Vgs| and so the varactor's bias ~20 mV higher: the
peak moves to ~0.54 V in band 0, ~0.6 V mid-band) and varactors of 22 um. The vco bench at
tt then reads reach_min_steps = 1.13 (band 0 up), 1.10 at slow and 1.17 at fast; Kvco at
mid-band rose from ~350 to ~390 MHz/V at tt.
