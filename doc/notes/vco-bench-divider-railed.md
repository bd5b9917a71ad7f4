# vco bench: the divider was checked below the top of the band

**Run.** The VCO bench as it stood, read against the divider's requirement that it
divides every frequency the oscillator can make.

**What it showed.** The division by 32 was counted while the control sat at vdd - 0.3 V,
the top of the window. The oscillator goes higher when the loop rails the control (the
band search's trials and a loop that has lost lock), and that frequency was never fed to
the divider.

**Cause.** The top level of the staircase was also the first frequency sample, and so it
sat at the window's top.

**Fix.** The first level now rails the control at vdd through the real bias block and the
real chain, and the divider's ratio (`div_ok_bN`, and `div_ok` over all bands) and the
frequency there (`f_top_ghz_bN`) are read on it. The staircase for the tuning curve
follows from vdd - 0.3 V, one hold longer than before.
