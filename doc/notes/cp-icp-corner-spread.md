# cp: Icp spread 1.43x over the crossings

**Run.** tb_cp at the crossings (schematic): ss_cold (ss, 1.14 V, -40 C, res/cap wcs)
and ff_hot_lowv (ff, 1.14 V, 125 C, res/cap wcs), with iref a fixed 60 uA.

**What it showed.** cp_icp_mid_ua = 299 at ss_cold and 428 at ff_hot_lowv, against 364
at tt, 379 at slow and 359 at fast: Icp no longer followed I_R alone, and the loop gain
would have moved with it (the loop budget allows ~1.1x for the pump).

**Cause.** The mirrors that set Icp worked at unequal drain voltages. XMN0 (the iref
diode) sits at Vds = Vgs, 0.37-0.44 V, while the feeder XMNL1 ran at ~0.18-0.2 V; this
kit's nMOS has a high output conductance (gm/gds ~25-50 whatever L), so the ratio moved by
~8 % with the corner. XMPD (the pMOS diode) sat at Vsd = Vsg, 0.55-0.7 V, while XMPS runs at
0.12-0.15 V, at the edge of triode at ss and -40 C.

**Fix.** XMNL1's cascode gate comes from a replica stack (XMPLX, XMNX, XMN0R) so XMNL1
works at XMN0's Vds, and XMPD has a wide-swing cascode (XMPDC, at XMPC's current density)
so it works at XMPS's Vsd. The operating point at code 0 then gives 328-366 uA over tt,
slow, fast and both crossings; the measured figures after the fix are on the pump's
design page (tb_cp).
