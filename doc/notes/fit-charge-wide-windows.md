# Model fit: single windows of +-1 ns broke the tail fit

**Run.** The charge deck at tt, band 7 and 0.546 V, with single windows at +-1000 ps
after those of +-10 to +-300 ps (design run, schematic).

**What it showed.** The two-part tail fit came out with time constants of 9.4 and 10.1 ns,
tails of +-1 pC of opposite sign and a residue of 1.2 fC a window. After +1000 ps the
next two windows carried +21.6 and +17.7 fC, where every smaller error gave one large
window and then a decay. Without the +-1 ns windows the same run fits to 0.014 fC a
window, with 2.7 and 10.4 ns.

**Cause.** A 1 ns single-sided window moves the dump node by ~70 mV (Icp t / 4.7 pF), and
the replica amplifier slews instead of settling as a linear loop. The tail of such a
window is no longer a fixed shape scaled by its charge (9 % of the window against 3 %
at 300 ps).

**Fix.** The table stops at +-300 ps, and beyond it the model goes on along the table's
end segments. Acquisition past 300 ps of error, and a lost edge's window of nearly a
period, are modelled by that extension only.
