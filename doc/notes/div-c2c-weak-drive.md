# cml2cmos: duty off with a weak CML drive

**Run.** tb_cml2cmos (schematic), first version of the deck, at the fast-and-hot crossing
(ff, 1.14 V, 125 C, res/cap bcs). cml2cmos was driven by the real second div2_cml, whose
own clock was a stand-in: a 3.92 GHz sine of 0.25 V a side around vdd - 0.4 V through
1.5 kOhm a side.

**What it showed.** Duty 61.7 % (56 % to 78 % period to period), outside 50 +- 5 %; at tt,
slow and fast the same deck gave 50.1-50.5 %.

**Cause.** The stand-in was weaker than the first /2 it stood for: through 1.5 kOhm and the
second /2's coupling, only ~0.12 V a side reached the second /2's clock gates at that
crossing, and the second /2 gave ~0.2 V peak-to-peak instead of its usual ~1.1 V
(differential). With that input cml2cmos's amplifier no longer reaches the rails (node a
0.25-0.8 V), the NAND runs in its linear region and its output wanders with the input's
amplitude. cml2cmos needs a CML swing; the block itself was not at fault, the drive was.

**Fix.** The deck now drives cml2cmos through the real chain ahead of it (tank-like source,
first div2_cml, second div2_cml), which gives 1.1-1.3 V differential peak-to-peak at its
inputs at every corner and crossing run; ff_hot then gives 49.5 % (tb_cml2cmos ff_hot).
The design page lists the input swing of each run beside its duty.
