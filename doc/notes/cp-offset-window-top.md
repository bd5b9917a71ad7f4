# cp: the static offset spread past 5 ps with the static pfd and the wider up switches

**Run.** tb_cp_offset at tt, slow and fast (schematic), on the static pfd and the pump
with 30 um up switches (XMPO, XMPX), codes 0, 8 and 15 at vctrl 0.3 V, vdd/2 and
vdd - 0.3 V.

**What it showed.** The largest offsets were 5.28 ps at tt (code 15, 0.3 V), 5.84 ps at
slow (code 15, vdd/2) and 8.41 ps at fast (code 0, vdd - 0.3 V), against 5 ps. The
points at 0.3 V and vdd/2 sit at +3 to +6 ps, those at vdd - 0.3 V at -0.8 to -6 ps, so
the spread is about 9-10 ps and no shift of all points fits it inside +-5 ps. With
icp_units = 5 and leg_scale = 0.5 the spread is alike at tt (largest 6.98 ps, code 0,
vdd - 0.3 V).

**Cause.** Two changes moved the points apart. The static pfd moved every point by about
+5 ps against the dynamic cell (code 8 at vdd/2, tt: +5.4 ps with the 22 um switches,
-1.4 ps before). The wider up switches, chosen for headroom at the window's top, moved the
points at vdd - 0.3 V the other way: code 8 at tt read +1.3 ps with 22 um, -3.1 ps with
30 um and -8.4 ps with 40 um, while vdd/2 moved by under 2 ps.

**Fix.** Not fixed. The switch width trades the offset at the window's top against the
droop at the fast-hot crossing (5.66 % at 22 um with the 240 um cascode, 4.57 % at 30 um
with the 360 um cascode). The next step is a width between 22 and 30 um with a centring
of the mid-window points by about -2 ps (the up and dn switch drivers' strengths), each
checked with tb_cp_offset at tt, slow and fast and tb_cp at ff_hot and ss_cold.

**Status.** This change is not in the design yet: with the dynamic pfd the wider up switches raise the static offset, and with the static pfd the model disagrees with the transistor loop by more than 20 % at slow (review table, L-4 and L-5).
