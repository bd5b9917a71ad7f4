# Measurement: time errors paired each reference edge with the nearest fb edge

**Case.** coquel.measure.time_errors paired each reference edge with whichever fb edge
lay nearest. A divider at twice the rate, or an fb line with a glitch, still gave one
small error a cycle and read as lock.

**Fix.** Each reference edge owns the window from half a period before it to half a
period after it, and exactly one fb edge must fall in each window. Two edges (a doubled
rate, a glitch) or none (a missed edge) fail the measurement; only the last window may
be empty, where the run ends first. Tests with a doubled rate and with a glitch were
added, and a test of repeated time points now gives the two samples different values, so
that keeping the wrong one fails.
