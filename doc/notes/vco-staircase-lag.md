# vco bench: the control staircase read Kvco against the wrong voltage

**Run.** The VCO bench at tt (schematic), bands 7 and 8, with 1.6 ns holds per staircase
level and the frequency of each level set against the level of vctrl's source.

**What it showed.** After a 0.15 V step the tank frequency was still 12 MHz off after
2 ns and 0.5 MHz off after 6 ns; the last level's varactor control ended at 0.41 V while
the source was at 0.3 V.

**Cause.** vctrl reaches the varactor gates through ~2.5 kOhm onto ~0.3 pF (coupling cmim
and gates), and a gate step pushes the well/S/D nodes through the varactors, which relax
through their 5 kOhm bias rppd (~1.5 ns). Holds long enough to wait that out (~6 ns a
level) would put the bench far past its 4-minute budget.

**Fix.** Each level's control voltage is read at the varactor: the mean, over the same
whole tank cycles as the frequency, of the gate DC minus the well node's offset from its
bias (both segments). That is the voltage the varactor sees; in steady state it equals
vctrl. The lower levels step 1.7x faster than the window's span needs so that the last
level's control reaches ~0.3 V; the curve through the samples gives the figures.
