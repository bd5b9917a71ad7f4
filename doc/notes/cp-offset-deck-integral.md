# cp: the offset deck's charge integral misread the pump by ~1 fC a cycle

**Run.** benches/tb_cp_offset.sp at fast (schematic), on the reworked pump and pfd, with
the charge of each window taken by `.meas tran ... integ i(vmeas)` over 6 cycles.

**What it showed.** A static offset of +6.22 ps at code 0, vctrl = 0.3 V (the aim is
5 ps), and a slope of charge against phase of 152-491 uA over the nine points where the
pump's Icp is 373-555 uA. A run at that one point with the ammeter's current written out
and integrated by the trapezoid over every time point gave, for the same window,
+2.05 fC where the .meas integral gave -2.08 fC; a three-segment run (fb at 0, 5 and
10 ps for 40 cycles each) gave -0.91, +0.77 and +2.58 fC a cycle, a zero at +2.8 ps.

**Cause.** Each cycle carries an up and a dn pulse of ~90 fC each that cancel to within
~1 fC; the .meas integral of that current between coarse time points (up to 10 ps apart,
on edges of ~30 ps) loses about 1 fC over a window, as much as the net charge it is
meant to find, and the offset is that charge divided by the slope.

**Fix.** A charge meter in the bench: a current-controlled source copies the ammeter's
current into 1 pF, and the charge of a window is 1 pF times the step of that node's
voltage between its ends (the simulator's own integration conserves the charge). The
same point then reads +2.54 ps with a slope of 410 uA, and the whole deck at fast gives
at most 2.44 ps with slopes of 326-509 uA (figures in the pump's design page).
