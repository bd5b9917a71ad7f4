# vco bench: divider ratio read as 33, 34 or 17 at a correct division

**Run.** The VCO bench at tt and slow (schematic), all bands, with the real divider chain.

**What it showed.** First, counting tank cycles between consecutive fb edges of either
polarity gave 17 and 15 for the two halves of a period (ratio read 34). Then, counting
whole periods right after the divider's reset was released gave 33 in bands 10-15 at tt
and bands 1-2 at slow, while the later periods counted 32.

**Cause.** The chain's rising and falling delays differ by up to a tank period, so a half
period is not 16 cycles of the tank at the fb pin. Just after start-up the chain's delay
still drifts (the first /2's clock gates settle through its AC coupling, the cml2cmos
duty loop settles), by more than a tank period over the first fb period, so a whole
number of tank crossings in that period can read one more.

**Fix.** Whole fb periods only (rising to rising); the ratio is the tank's phase advance
over the period (crossings plus the fractions at both ends), so a drifting delay moves it
only by its drift over the period in tank periods, and a slipped cycle still reads 31 or 33; the reset is
released at 1.0 ns, after the chain's start-up. div_ok needs every period within 0.5 of
32; the bench now reads 32.03-32.18 at tt, slow and fast.
