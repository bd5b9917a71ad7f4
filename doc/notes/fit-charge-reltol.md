# Model fit: a window's charge scattered by 1 fC at the default tolerance

**Run.** The pfd and pump at band 7 and 0.546 V at tt, schematic: fb through a ref_buf
with its error from a PWL source, 138 reference windows with single windows of +-10 to
+-300 ps between stretches at zero error (design deck, not kept), and `pfd_lock` at the
same point.

**What it showed.** The zero-error windows read -2.5 to +1.0 fC apiece, with no pattern
in the error, and the tail that a single window leaves in the windows after it (0.5 to
6 fC) could not be told from that scatter. `pfd_lock` read its two held errors at
+-5.4 ps as -2.54 and +0.22 fC a window, a gain of 254 uA and a static offset of
+4.56 ps, where the tighter runs below give about 312 uA and -0.8 ps.

**Cause.** A window's charge is the small difference of two pulses of ~80 fC each (up and
dn over the reset). ngspice's default reltol of 1e-3 lets each of them move by about a
femtocoulomb.

**Fix.** The charge deck (`window_charge`) runs at reltol = 1e-4: the zero-error windows
then read +0.25 fC with a scatter of 0.02 fC, for about a third more run time. The
model's static offset and gain now come from that deck. `pfd_lock` is unchanged and still
serves the spur bench, whose offset readout carries the same scatter.
