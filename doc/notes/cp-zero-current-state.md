# cp: a zero-current operating point in the bias

**Run.** tb_cp at ss_cold (ss, 1.14 V, -40 C, res/cap wcs; schematic), the version with
XMNL1 cascoded and the cascode's bias stack fed from vgpm.

**What it showed.** The operating point failed at some vctrl points (gmin and source
stepping failed, "Transient op failed") and where it converged cp_icp_mid_ua was 4 uA:
the pump was off.

**Cause.** A loop with a stable state at zero: the pMOS reference vgpm is pulled down
only by XMNL1 through its cascode XMNLC, whose gate bias (and, earlier, vcn through
XMPL3) came from a pMOS leg on vgpm itself. With vgpm at vdd that leg is off, XMNLC is
off and nothing pulls vgpm down.

**Fix.** XMNLC's bias stack is fed from a leg of XMPW (XMPLX), whose gate vcp comes from
XMNL2 straight off iref, with no path through vgpm. A power-up transient (vdd and iref
ramped from zero over 100 ns, initial conditions all zero) settled at Icp 369 uA (tt),
342 uA (ss, -40 C) and 390 uA (ff, 125 C, 1.14 V), and tb_cp ran at both crossings.
