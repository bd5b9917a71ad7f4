# cp: single-device hold switches off at one end of the window

**Run.** tb_cp at tt and ss_cold (schematic), with one pMOS hold switch (XMPH, gate
hold) in the up path and one nMOS (XMNH, gate holdb) in the dn path.

**What it showed.** cp_qsw_max_fc = 11.9 at tt and 24.0 at ss_cold: a 0.4 ns both-on
window left -12 fC (tt) and -24 fC (ss_cold) in the filter at vctrl = 0.3 V, against
~1.5 fC in mid-window. As a static phase offset that is Q / Icp = 33 ps (tt) and 71 ps
(ss_cold), above the 20 ps lock line. The waveform at 0.3 V showed the node between the
up switch and XMPH rising to ~0.6 V during the window and then draining into out for
more than 2 ns after it.

**Cause.** XMPH has its gate at 0 V and both its terminals near out: at out = 0.3 V its
Vsg is ~0.3 V, below |Vtp|. The up current had first to lift the node to ~0.6 V before
XMPH conducted, and the node's charge then leaked out in subthreshold, after the window
(and, in a loop, into the next cycle). XMNH does the same near vdd - 0.3 V.

**Fix.** Each hold switch is a transmission gate: XMPHN (nMOS 16 um, gate holdb) beside
XMPH, and XMNHP (pMOS 48 um, gate hold) beside XMNH. A shortened tb_cp (three points)
at tt then gave a switching charge of at most 1.5 fC over the window (4 ps at Icp);
the full figures are on the pump's design page.

**Later.** The series hold gates were removed altogether: they set a static phase offset
in lock of 25-61 ps (see "cp: series hold gates made the pump lock 25-61 ps off"); hold
now acts on the switch gates' drivers, and the out switches go straight to out.
