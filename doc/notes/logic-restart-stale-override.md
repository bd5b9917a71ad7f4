# pll_ctrl: restart with a stale override

**Run.** Logic bench, registers case at 245 MHz, on the synthetic test parameters with a
stand-in for the plant model written for that run.

**What it showed.** A control write of band override 7, override enable and restart
together handed over band 10 (the override value of the previous write) and did not lock.
The next write (override 11 and restart) then handed over band 7 and locked, where it
should have ended in cal_fail.

**Cause.** The restart strobe was decoded from the write itself, so the sequencer acted at
the same clock edge that loaded the new override fields, and read the old ones.

**Fix.** The restart strobe is a flop set by the write, so the sequencer acts one cycle
later with the new control fields in place. The registers case now checks both an
override on the chosen band (relock without a search) and one four bands off (cal_fail).
