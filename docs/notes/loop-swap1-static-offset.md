# Loop swap 1: the pump half on transistors locks 48 ps early

**Run.** benches/behav/tb_loop_swap1.sp at tt (schematic): ref_buf, pfd, cp, lpf, bias
and the tap divider on transistors; oscillator and /32 behavioural (Kv 410 MHz/V, code 8
pump legs). Started 100 ps late at vctrl 0.707 V. The whole transistor loop (tb_loop
through benches/loop.py, tt, first run) showed the same fault: -67 ps.

**What it showed.** The loop is stable and settles, but to t(fb) - t(ref) = -48 ps
(drifting slowly towards -47 ps), outside the 20 ps lock line: settle_cycles = 62 of 61.
In lock the up pulse is 197 ps wide and the dn pulse 249 ps: for zero net charge the pump
delivers about 26 % more charge per unit of up time than of dn time.

**Cause.** The behavioural half is ideal, so the imbalance is in the pfd and pump: a
static up/dn current match at dump = out does not give a dynamic match. The switching
charge of the up and dn switches and of the series hold gates in the out paths, which the
dump path does not have, reaches out once a cycle.

**Fix.** See the pump's design page: the offset in lock is now a figure of the pump deck,
and the pump was reworked until the swap deck locks within a few ps.
