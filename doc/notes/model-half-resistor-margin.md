# model bench: a half-length filter resistor did not fail bw_low

**Run.** The loop filter's resistor planted at half its length (r_len 38.51 um in place of
77.02 um) and the model bench run at tt on a patched copy, once on the design as it stood
when the fault was first planted (the loop at 10 kOhm with the schematic bank) and once on
the present design with the extracted bank (`benches/model.py --local tt`, design runs).
A clean-clone CI run had planted the same fault and moved no bw_low item from pass to fail.

**What it showed.** The model sees the change. The filter's .ac fit reads R = 5.011 kOhm
in place of 9.988 kOhm, with C1 (22.00 pF) and C2 (0.744 pF) unchanged, and the model
takes R from there. The smallest bandwidth falls to 0.48 of its clean value, about as much as R
itself. The loop is well damped: at the worst point (band 5, top of its lock region, tt)
the zero sits at 0.72 MHz, far below the crossover of 7.0 MHz (phase margin 61 deg), so
the crossover follows Icp R Kvco / (2 pi N) and falls to 3.9 MHz with half the resistor.

| design | bw_min_mhz clean | bw_min_mhz with the fault | peaking_max_db with the fault |
|---|---|---|---|
| loop as first planted, schematic bank (tt) | 12.71 (CI run) | 6.05 | 1.94 |
| present design, extracted bank (tt) | 11.76 | 5.68 | 2.03 |

**Cause.** No fault in the fit. The patch was written when the loop had been re-centred at
R = 9.2 kOhm with a smaller Icp0 (8.0-12.1 MHz by estimate), where half the resistor lands
near 4-6 MHz. The loop then went back to 10 kOhm and 6 I_R (12.7-13.5 MHz in CI), the
patch was moved onto the new line without a new run, and half of that bandwidth sits at
6.05 MHz at tt, just inside the 6 MHz limit, and higher at slow and fast. On the present
design the same slip fails at tt by 0.32 MHz only, so any retuning of the loop can hide it
again.

**Fix.** The circuit fault that the model bench must catch is now `bias_cp_leg_width`: the
bias block's leg to the pump written at one finger's width (8 um of 32 um). The pump
currents fall to 0.28 of their value and bw_min to 3.03, 2.93 and 3.36 MHz at tt, slow and
fast (11.76, 11.48 and 12.73 MHz clean; model bench design runs, extracted bank), half the
limit at every corner. A fault aimed at a row should move its figure well past the limit
on every corner, and its claim must come from a run on the design it is planted in.
