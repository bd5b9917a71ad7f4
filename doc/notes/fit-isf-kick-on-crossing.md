# model fit: a kick astride a zero crossing moved that crossing

**Run.** The oscillator's ISF at tt (band 7, 0.589 V, schematic), 20 kicks of 10 fC, 4 ps
wide, one run; checked against a deck holding a second, unkicked copy of the oscillator
(its own bias block and loads), where each kick's step is read directly as the change
of the difference between the two copies' crossings.

**What it showed.** The fit's rms residue was 3.2 fs (0.4 fs with 24 kicks), and the
kicks at 0.007 and 0.506 of a cycle read steps 14 and 15 fs off the reference (about 12 %
of the largest step).

**Cause.** With 20 kicks, two phases fall 0.9 ps from a zero crossing: the 4 ps kick
starts before that crossing and moves it in part, while the fit counted the crossing as
before the kick.

**Fix.** A crossing within the kick's width before its centre is left out of the fit
with those just after it. The residue fell to 0.41 fs and every kick's step is within
4 fs (3 % of the largest) of the reference.
