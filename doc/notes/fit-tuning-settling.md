# model fit: short tuning runs read the bands ~0.15 % high (open)

**Run.** Band 7 at tt (schematic), the oscillator of the model bench's tuning deck with
its control held at 0.6 V through the loop filter and 10 kOhm, 80 ns at 2.5 ps steps
(design run), against the model bench's tuning curve of the same band.

**What it showed.** The frequency fell from 7.8574 GHz (2-6 ns) to 7.8484 GHz (75-79 ns)
while the varactors' own control settled to 0.597 V. At that control the tuning curve
reads 7.860 GHz: 11.5 MHz (0.15 %, ~0.15 of a band step) high. The VCO bench's staircase
reads within 0.1 % of the tuning curve, so it shares the offset. The closed transistor
loop at tt locks at 0.581 V (loop bench), where the tuning curve puts the lock at
0.546 V; 35 mV at 390 MHz/V is 14 MHz, the same offset.

**Cause.** The control the varactors see is read at the varactors, so the wells' slow
bias (~14 ns) is accounted for. What is not is the tail's bias: once the tank swings, the
tail node's second harmonic moves the tail's gate through its own capacitance, and the
gate settles through XRF and XCF and the bias line over ~20 ns. The swing falls ~6 %
over that time and the large-signal capacitance of the varactors and the pair with it.
Each band's run lasts 4.3 ns.

**Fix.** None within the bench's time: a settled run of each band would take ~16 times
the present tuning part. The offset is stated with the curves; the loop bench takes its
lock point from its own preset runs. To settle it, a longer run at one band and control
could scale every band by the ratio it reads, at ~30 s a corner.
