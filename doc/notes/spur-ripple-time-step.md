# spur bench: a 20 ps largest step read the ripple 30 % low

**Run.** The spur bench's ripple deck at fast (schematic), band 9 at 0.683 V, fb 0.35 ps
after ref, the same deck with only its largest time step or reltol changed (design runs).

**What it showed.** The ripple's fref component read 191 uV with a 20 ps largest step,
247 uV with 10 ps, 273 uV with 5 ps and 279 uV with 2 ps. A tighter reltol (1e-4) at
20 ps read 259 uV. The vctrl drift moved with it (3.8 to 8.0 mV/us), so the charge that
the pump puts out in each pulse depends on the step.

**Cause.** The ripple at fast is the small difference of the up and dn charges and of the
switches' edge charge. With 20 ps steps the integration loses part of the charge in the
pulse edges.

**Fix.** The ripple run uses a largest step of 5 ps, within ~2.5 % (0.2 dB) of the 2 ps
run. It costs ~2.5 times the 20 ps run's time, and the read window was cut from 12 to 8
reference cycles to pay for part of it.

On the extracted bank at tt (band 3 at 0.591 V, fb 1.87 ps after ref, 6 taus and 8
cycles, design runs of the bench's ripple deck), the 5 ps step read 422.5 uV and a 2 ps
step 426.2 uV, so the 5 ps step still reads within 1 % (0.08 dB).
