# Model fit: tuning curves that fall above the control window

**Run.** The model bench at slow (schematic). The loader refused the parameters: band 0's
frequency peaked at 1.05 V and fell above it.

**Cause.** Above the control window the varactor is spent and the swing still grows, so
the frequency falls a little. The loop never runs there.

**Fix.** The fit keeps each curve up to its highest frequency
(coquel.fit.oscillator.rising_part). A curve whose peak lies inside the control window is
still an error, so a band that does not tune through the window cannot pass.
