# cp: replica loop out of range at the ends of the control window

**Run.** An operating-point sweep of the pump (out held by a source, idle state, vctrl
0.3 V to vdd - 0.3 V; a design deck, not kept) at tt, slow and fast, schematic. Version:
the pMOS side fixed at ~85 % of the nMOS current, a small pMOS trim device (15-20 %) on
the ota's output; later the trim on the nMOS side with a 20-30 % share.

**What it showed.** The dump node missed vctrl by 45-97 mV at one end or the other (slow
at 0.3 V, fast at vdd - 0.3 V), and with the pMOS feeder cascoded the loop railed
altogether (trim off, dump node at 0.17 V). The trim gate (vtr) swung 0.3 V over the
window at slow.

**Cause.** The ota's output can only sit between cm - Vtn and cm + |Vtp| of its pairs
(~0.55-0.70 V at the window's ends). A small trim device has to absorb the whole change of
Iup - Idn over the window (the sources' output conductance) with a small current, so its
gate swings far; a pMOS trim's gate also moves with vdd, and a triode trim's gate rises
at 125 C (mobility), the opposite way to the ota's window.

**Fix.** Icp is set by the pMOS side (6 I_R through a cascoded feeder), the nMOS side is
half fixed and half trim (XMNT, ~180 uA), the nMOS legs are sized like the pMOS legs so
the trim current does not change with the code. vtr now moves by <= 0.07 V over the
window and stays at 0.54-0.78 V over the corners; the replica loop holds the dump node
within a few mV in mid-window.
