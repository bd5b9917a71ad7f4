# Model fit: held dn windows missed their replay by 6 % at fast

**Run.** The loop bench at slow and at fast on the dynamic pfd, `benches/model.py --loop
--local CORNER` (2026-12-23, extracted bank). Both stopped in the loop's own fit: the
held windows of the charge deck differed from the table's replay by 5.5 % at slow and
6.1 % at fast, over the 5 % allowed.

**What it showed.** At fast the +100 ps held windows matched their replay within
0.25 fC, but the -100 ps ones settled at -30.7 fC a window against -32.7 fC replayed.
The first held window matched, and the second already carried twice the tail that the
single -100 ps window had left in a zero-error window.

**Cause.** The tail is a trim current, which the pump's output sees only while dn is on.
A zero-error window keeps dn on for the reset delay (180 ps at fast), a window with fb
100 ps first for 280 ps, so it carries about 1.5 times the tail. The replay, like the
model, had added the tail as a fixed charge.

**Fix.** The fit, its replay and the model weight a window's tail release by
(reset + max(0, -e)) / reset. The held windows now agree with their replay within 2.5 %
at fast, 2.2 % at slow and 1.9 % at tt on the same runs' data.
