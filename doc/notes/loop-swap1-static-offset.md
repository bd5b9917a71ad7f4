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
static up/dn current match at dump = out does not give a dynamic match. The out paths
had wide series hold gates that the dump paths did not, whose node charge reached out
after each pulse, and the up and dn switches took unequal edge charges (see "cp: series
hold gates made the pump lock 25-61 ps off"). The pump deck tb_cp_offset measured the
same fault on the pfd and pump alone: -25 to -61 ps at tt.

**Fix.** In the pump, hold moved from series gates in the out paths to the switch gates'
drivers (gpo = NAND(up, holdb), gno = NOR(dnb, hold), with like drivers for the dump-side
switches), the switches were resized (22 um pMOS, 16 um nMOS), and the single-stage ota
became a folded cascode with gain over the whole window; in the pfd each output got a
driver of its own. Shown by two runs (schematic): tb_cp_offset, at tt, slow and fast,
over codes 0, 8, 15 and vctrl 0.3 V, vdd/2, vdd - 0.3 V (figures in the pump's design
page, "Static offset in lock"), and this swap deck rerun at tt on the new cells: the
error fell within 20 ps at cycle 8 (settle_cycles = 8 of 62 reference edges, time errors
at the pfd's inputs, tolerance 20 ps; the same count on the first run's data gives 63 of
62, never settled) and ended at -5.1 ps (mean of the last ten cycles -5.5 ps,
still moving towards zero by ~0.15 ps a cycle, the filter's slow mode); up and dn pulses
in lock 250 and 252 ps. Wall time of the swap deck: 194 s at tt.
