# model fit: the pump's noise with its replica amplifier held

**Run.** The pump's output current noise at tt (code 7, 0.589 V, schematic) by .noise
with both switches on, the replica amplifier's output held at its value with both off.

**What it showed.** A density of 1.4e-21 A^2/Hz at 100 MHz rising as 1/f to 7e-18 A^2/Hz at
1 kHz: weighted by the 6 % both-on time, an in-band phase noise near -100 dBc/Hz at the
oscillator, far above the reference's.

**Cause.** With both switches on no current reaches the dump node, so the replica loop
has no operating point of its own and its amplifier had to be held. Held, it no longer
does what it does in lock: between the pfd's pulses both currents flow into the dump
node, and the loop moves the trim current until their difference is the capacitor's
current. Below the loop's crossover it cancels the slow noise of both sources, so the
difference that the pulses put into the filter is cancelled with it.

**Fix.** The pump's noise is read with both switches off, where the loop is closed: the
dump node's voltage noise times (2 pi f C_dump)^2 is the difference current, and it flows
into the filter for the both-on time of each cycle. At tt the density at 1 MHz is 3e-26
A^2/Hz (model bench, schematic).
