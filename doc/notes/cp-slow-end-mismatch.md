# cp: up/dn mismatch near 5 % at the window's ends at slow

**Run.** tb_cp at slow (ss, 1.14 V, 125 C, res/cap wcs; schematic), trim XMNT 6 um.

**What it showed.** cp_mismatch_max_pct = 4.33 (Iup above Idn by 4.3 % at 0.3 V and by
4.3 % at vdd - 0.3 V; within 1 % in mid-window). A copy with dummy hold switches in the
dump paths (so that out and dump paths have the same drops) gave 4.3 % and 5.5 %: the
path drops were not the cause.

**Cause.** At slow the trim gate sits at 0.71-0.78 V, above the ota's pMOS-pair window at
a common mode of 0.3 V and far from the ota's own resting level at vdd - 0.3 V, where only
~15 dB of gain are left. The dump node then misses vctrl by ~35-40 mV, and near the ends of
the window the sources' output conductance is high (their cascodes are close to triode).

**Fix.** Trim 7 um (vtr ~0.05 V lower at every corner): slow 2.9 % / 3.3 % at the two
ends, fast 0.1 % / -3.0 % (shortened tb_cp, three points; the full deck's figures are in
the pump's design page). The ota's gain at the ends of its window is the limit; a folded
cascode ota would remove it.

**Later.** The ota became a folded cascode with a complementary input pair (37.5 dB or
more over the window at slow, tb_ota); with the pump's hold moved to the switch gates,
tb_cp gives a mismatch of at most 0.31 % at slow and 0.48 % at fast (schematic; figures in
the pump's design page).
