# Model: a slipped pfd held vctrl at 0 V at fast

**Run.** The model bench at fast, `benches/model.py --local fast` (2026-12-23, schematic
with the extracted bank), with the charge table's tails weighted by the time dn is on.
relock_us read infinity: band 6 at the low end of its lock region (0.459 V) and band 7
at its low end never relocked.

**What it showed.** During the pull-in a reference edge was lost and the pfd paired each
fb edge with the next reference edge, a window of -3.8 ns. Its dn current delivered
-1.5 pC, but the both-on current put +1.6 pC back, and vctrl sat at the 0 V clip with
the time error stuck at +236 and +261 ps in turn.

**Cause.** The tail's release was weighted by (reset + |e|) / reset, 19.7 for that
window, and the slow tail at -3.8 ns came from the table's end segment carried far past
the -300 ps that was measured. The product outweighed the window's own charge.

**Fix.** The weight counts dn's time no further than the table reaches (-300 ps), and
past the table the tails stay at their end values while the direct charge goes on along
its end segments. Every band at fast now relocks within 0.98 us. A test holds the weight
and the flat tails past the table.
