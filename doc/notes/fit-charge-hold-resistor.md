# Model fit: a 10 kOhm hold on vctrl took part of the pump's tail away

**Run.** The charge deck at slow, band 4 and 0.481 V, single windows at +-100 and
+-300 ps each followed by 40 windows at zero error, with vctrl held at the lock control
through 10 kOhm (as in `pfd_lock`) and through 100 kOhm (design runs, schematic).

**What it showed.** After +300 ps the first zero-error window carried +7.4 fC over the
zero-error charge with 10 kOhm and +8.5 fC with 100 kOhm, and the slow negative part that
follows lasted about 13 windows with 100 kOhm against 9 with 10 kOhm.

**Cause.** The hold sits on C2's node. 10 kOhm against C2's 0.82 pF is a time constant
of ~8 ns, the same as the filter's own R C2, so the hold drained part of C2's step after
each window before it reached C1, and the pump's output then moved differently from the
closed loop's.

**Fix.** The charge deck holds vctrl through 1 MOhm (~23 us with C1), so each window's
charge stays on the filter as in the loop. The blind-time deck, which reads no charge,
holds it through 50 Ohm.
