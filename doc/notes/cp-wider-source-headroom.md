# cp: a wider source cut the fast-hot droop but not the slow one

**Run.** tb_cp's vctrl sweep with every leg on (b1-b3 high; a copy of the deck that stops
after the sweep, design aid, not kept), `scripts/tb.py DECK --corner ff_hot` and
`--corner slow`, schematic.

**What it showed.** On the pump as built the copy reads -6.32 % at vdd - 0.3 V at ff_hot.
With the change below it reads -4.51 % at ff_hot, but -5.87 % at slow, against 5 % at
most. The mismatch stays at 0.40 % and 0.20 %.

| pump | ff_hot droop at vdd - 0.3 V (%) | slow droop at vdd - 0.3 V (%) |
|---|---|---|
| as built | -6.32 | |
| this change | -4.51 | -5.87 |

**Change.** XMPS 300 um (from 150 um) with its legs XMPL_1-3 and its reference XMPD
doubled alike, so that Icp and the leg ratios stay and only the density halves; XMPL3 and
XMPB0, which mirror vgpm, doubled too. The cascode XMPC 360 um with XMPDC 30 um, and the
vcp diode XMPW and its leg XMPLX 3.2 um, as in "cp: the up current drooped 6.8 % at the
window's top with every leg on". The up switches stay at 22 um, so their edge charge, and
with it the static offset in lock, stays where it is.

**Cause.** At the window's top the source, the cascode and the switch share 0.3 V. Two
devices in saturation at 125 C need about 3-4 kT/q each even in weak inversion (0.1-0.14
V), and the 22 um switch takes ~70 mV at 550 uA, so there is no margin left to give.
Halving the source's density moves it towards weak inversion and helps at the fast-hot
crossing, where the threshold is low. At slow (ss, 125 C) the droop grows instead; its
operating point was not read.

**Fix.** None kept. A switch wider than 22 um takes its drop down but moves the static
offset at the window's top (-3.1 ps at 30 um, -8.4 ps at 40 um, code 8, tt); a source
without the cascode loses the output resistance that holds the droop over the rest of the
window. The pump as built is unchanged.

**Status.** Not in the design. tb_cp_offset and the loop were not run on it, since it
fails at slow.
