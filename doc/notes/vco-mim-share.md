# vco_core: the fixed MIM held less than half of the tank

**Run.** The VCO bench at tt, slow and fast (schematic), first design: coil 0.80 nH, pair
2 x 32 um, tail 73 units (~4.3 mA at tt), fixed MIM 2 x 8.6 um, a 4-bit bank of 4.15 to
11.52 um cmim, varactors 4 x 22 um / 0.2 um with their gates AC-coupled to the opposite
tank side.

**What it showed.** mim_fraction_pct = 44.2 (tt), 47.2 (slow), 41.5 (fast) at code 8 and
mid-rail, against the 55 % the architecture asks. Of the 508 fF tank at tt, the bank held
~118 fF, the varactor branch ~100 fF, the pair ~60 fF and the fixed loads (divider and
buffer inputs, wires, the coil's oxide) ~30 fF.

**Cause.** Three parts of the tank that do not resonate on purpose were large: (1) the
varactor saw ~75 % of the differential swing, which smeared its C-V step far beyond the
control window, so most of its capacitance never tuned; (2) the loads that do not scale
with the tank weighed more in a small (0.8 nH) tank; (3) the tank's loss, and so the pair
needed to start band 15 at slow, was set by the coil alone while band 0 swung ~1.5x band
15, which widened the varactor's step further at the top of the range.

**Fix.** (1) The varactor gates share one node at AC ground (DC at vctrl) and each
device's well takes one tank side through a large cmim (26 um, ~7x the device: the well
follows ~90 % of its side, and a branch tunes as the square of that share), in three
segments at staggered replica bias; (2) a 0.5 nH coil (the tank grows as 1/L, the fixed
loads do not; the tail rose from ~4.3 to ~9.1 mA at tt); (3) the bank's bias rppd
scaled 1/2^k so that every band has about the same loss and swing, and bits 0-2 (off at
code 8, where their off-state capacitance counts) on switches 0.72x their first width.
The VCO bench then reads mim_fraction_pct = 58.6 (tt), 61.2 (slow), 55.7 (fast), with
reach_min_steps 1.17 / 1.04 / 1.29 and the range and division kept at every corner.

**Trade.** Past this point every remaining lever costs the start-up margin of band 15 at
slow at about the same rate (~1 fF of tank at fast for each 1 % of gm/G at slow band 15;
design runs of the oscillator, schematic): a narrower pair, smaller bank switches, a
lower tail current. A larger tail current gives no relief either: the larger swing
raises the pair's and the varactor's mean capacitance as much as the gm saves. On the
kit's RF model the design does not start at slow (note "vco_core: slow-corner start-up
on the kit's RF model").
