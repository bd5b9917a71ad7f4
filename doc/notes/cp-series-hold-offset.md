# cp: series hold gates made the pump lock 25-61 ps off

**Run.** benches/tb_cp_offset.sp at tt (schematic), on the cells as they were: hold as a
transmission gate in series with each out switch (XMPH/XMPHN after XMPO, XMNH/XMNHP
after XMNO), nothing like it in the dump paths, dummy gates XMDL1/2 on dn and dnb,
switches XMPO/XMPX 24 um and XMNO/XMND 8 um, the single-stage ota; the deck then took
the charge by a .meas integral, good to ~1 fC a cycle (~3 ps; see "cp: the offset
deck's charge integral misread the pump by ~1 fC a cycle").

**What it showed.** Static phase offset t(fb) - t(ref) at zero net charge: -44.8 ps
(code 8, vdd/2), -60.7 ps (code 8, 0.3 V), -25.8 ps (code 8, vdd - 0.3 V); codes 0 and
15 alike (-25.0 to -61.3 ps). The pump's static up/dn match (tb_cp, within ~1 % at tt)
did not show it. The loop decks showed the same fault: the swap deck settled at -48 ps
(see "Loop swap 1: the pump half on transistors locks 48 ps early").

**Cause.** In lock the pump switches once a cycle and what matters is the charge of the
edges, not the DC currents. The out paths had a wide series hold gate (~110 um of
channel on each side) that the dump paths did not: the node between switch and hold
gate is a large capacitance that charges from the source while the switch is on and
empties into out after it turns off, unequally on the two sides and more where the hold
gate has less drive (the window's ends). Besides, the up and dn switches (24 um against
8 um) took their gate edges at different times into unequal channel charges.

**Fix.** The hold function moved into the switch gates: small gate drivers make
gpo = NAND(up, holdb) and gno = NOR(dnb, hold), with their dump-side twins gpx = NOT upb
and gnx = NOT dn built as the same gate stacks (one always-on series device each), so
each switch goes straight to out or to the dump node and both paths see the same
devices. The switches were resized (XMPO/XMPX 22 um, XMNO/XMND 16 um) so the two
sides' edge charges cancel; the dummy gates went (every pfd output now sees ~20 um of
driver gate). With the folded-cascode ota and the pfd's two-driver output stage, the
same deck gives |offset| <= 4.62 ps at tt, slow and fast over codes 0, 8, 15 and the
window (figures in the pump's design page, "cp" and "Static offset in lock").
