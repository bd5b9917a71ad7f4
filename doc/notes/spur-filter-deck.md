# spur bench: the window comparators' sweep stopped a mismatch sample

**Run.** `signoff sim signoff/coquel.toml spur --corner tt` with the specification's ten
mismatch samples (schematic).

**What it showed.** Sample 10 failed before its ripple run: the model bench's passives
deck (the filter's .ac and the window comparators' .dc sweeps) reported a singular matrix
at the comparator ladder's middle node (xwin.tmid) in the .dc sweep.

**Cause.** The bench only needs the filter's R, C1 and C2, but it borrowed a deck that also
sweeps vwin, and any ngspice error voids the run.

**Fix.** The bench reads the filter from an .ac deck of its own with the lpf cell alone and
the model bench's impedance fit. The comparators stay in the ripple deck as a load on
vctrl, where they are not swept.
