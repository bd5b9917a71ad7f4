# cp: the single-stage ota left up to 21 ps of static offset at the window's top

**Run.** benches/tb_cp_offset.sp at slow and fast (schematic), with the reworked pump
(hold at the switch gates, 22 / 16 um switches), the pfd with its two-driver output
stage, and the single-stage complementary ota (13 MOS).

**What it showed.** Static offset -17.2 ps (code 8), -21.5 ps (code 0) and -13.9 ps
(code 15) at vctrl = vdd - 0.3 V at slow, -7 to -10 ps at 0.3 V, -3.5 ps at vdd/2; at
fast +10.5 to +13.9 ps at vdd - 0.3 V. Up to 8 fC of net charge a cycle at zero phase.

**Cause.** The replica loop holds the dump node at vctrl only as well as the ota's gain
allows. The single-stage ota kept 14.6 dB (slow) to 18.5 dB (tt) at vcm = vdd - 0.3 V
(tb_ota), and its offset reached 29.5 mV at slow, so the dump node sat tens of mV from
out: the trim then sets Idn for a drain voltage the out path does not have, and in lock
the 250-350 ps of overlapping up and dn carry that mismatch as charge (3 % of Icp over
~300 ps is ~9 ps).

**Fix.** The folded-cascode ota with the same complementary input pairs (21 MOS): 37.5
dB or more over the window at every corner, offset under 2.4 mV (tb_ota). tb_cp_offset
then gives at most 4.62 ps at slow and 2.44 ps at fast (3.58 ps at tt); figures in the
pump's design page.
