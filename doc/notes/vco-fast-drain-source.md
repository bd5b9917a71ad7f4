# vco_core: the pair exceeds the 1.5 V drain-source rating at fast

The oscillator in `circuits/` is not this redesign: the start-up redesign (band-switched tail, 48 um pair in 16 um fingers, ~20 kOhm bank bias, 0.8 % bank step) is kept out of the design because of the drift and stress figures below, and the start-up row stays open.

**Run.** `benches/vco.py --local fast` (schematic), every band.

**What it showed.** The largest drain-source voltage of the pair is 1.68 V (slow 1.45 V).
The tank swings from ~0.44 V to ~2.09 V at band 7, and the tail node sits at 0.37-0.55 V.
The bank's off switches see up to 2.04 V from gate to drain.

**Cause.** The tail follows I_R, which is highest at fast, while the tank loses least
there. At fast the loop gain is ~2.5, where ~1.5 would do, and the swing is 1.48-1.55 V
differential (peak). The tail node carries ~1 pF of tail devices and cannot follow the
tank's peaks, so the off device sees vdd plus the peak swing minus the tail's DC level.

**Tried.** A degenerated mirror inside the core (a 16-unit device on ~6.6 kOhm of rppd,
fed from XMD's gate and turned back through a pMOS mirror) makes the tail follow
sqrt(I_R / beta) / R instead of I_R. At equal current at slow (10.6 mA in band 15,
start-up bench) it cut band 15 at fast from 13.4 to 11.2 mA, but the pair still read
1.53 V in band 8 at tt and 1.26 V, and the held-code drift at tt fell to -0.18 step. It
was not kept.

**Fix.** Not made. A tail whose current tracks the pair's gm (a constant-gm line from the
bias block's beta multiplier in place of I_R) would hold the loop gain near its slow-corner
value at every corner and cut the fast swing by ~25 %. This needs a new bias port. A
smaller tail node capacitance would let the node follow the tank and also reduce the peak.
