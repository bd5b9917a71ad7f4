# Pump, phase detector and amplifier

The phase detector (pfd) turns the reference and feedback edges into up and dn pulses,
the charge pump (cp) turns them into charge on the loop filter, and the amplifier (ota)
holds the pump's dump node at the control voltage. The reference buffer (ref_buf) feeds
the pfd's ref input. This page gives the design, the sizes and why, and the figures
measured on each cell.

Every figure comes from the schematic (kit devices with junction areas and the cells'
wire estimates, no extraction), from the deck named with it, run with `scripts/tb.py`
(or `benches/pfd_slide.py`) at the corner named. The corners are those of
`scripts/tb.py`:

| corner | process | vdd (V) | temperature (C) | rppd and cmim |
|---|---|---|---|---|
| tt | tt | 1.2 | 27 | typ |
| slow | ss | 1.14 | 125 | wcs |
| fast | ff | 1.26 | -40 | bcs |
| ss_cold | ss | 1.14 | -40 | wcs |
| ff_hot | ff | 1.14 | 125 | bcs |
| ss_bcs | ss | 1.14 | 125 | bcs |
| ff_wcs | ff | 1.26 | -40 | wcs |

## pfd (circuits/pfd.sp)

The pfd is a static tri-state detector of NAND gates, set on rising edges. Each side has
an input inverter, an input gate a = NAND(i, f), a latch of b = NAND(a, c) and
c = NAND(rst, b, rstb), and a set gate f = NAND(rst, a, b, rstb) that is low while the
side is set. A four-input NAND of both sides' a and b is the reset (rst, active low).

A rising input edge raises a, which pulls f low, and f holds a for the rest of the
pulse. When both sides are set, rst falls. It sets c on both sides, so a side whose input
is still high waits in b low until the input falls. It also frees f at once, so a side
whose input has already fallen clears through a without waiting for its latch. That
second path is what keeps the time after a reset in which a new edge is lost short.

The outputs come from a separate set gate g = NAND(a, b, rstb), which the reset does not
reach (see "pfd: aligned edges gave no output pulse"). The output pulse is stretched at
its trailing edge by a two-inverter delay whose leading edge is fast, so both outputs
stay on for the reset time whatever the phase error (see "pfd: the output stretch
depended on the pulse width"). This stretch is the delay that keeps the pump free of a
dead zone. It sits after the reset loop, so it does not lengthen the loop.

Each output has its own two-stage driver (an inverter pair for up and dn, an always-on
transmission gate and an inverter for upb and dnb), so each complementary pair has like
edges into the pump's like gate loads.

rstb low holds c high and f and g high on both sides. No output can then turn on, and at
the release a side whose input is high stays served until the input falls, so no stale
pulse reaches the pump.

| port | direction | function |
|---|---|---|
| ref, fb | in | reference and feedback, rising edges count |
| rstb | in | low: both outputs held off |
| up, upb | out | pump up and its complement |
| dn, dnb | out | pump down and its complement |
| vdd, vss | supply | |

| devices | W (nMOS / pMOS, um), L 0.13 um | why |
|---|---|---|
| XMxI (input inverter) | 2 / 4 | a light load on ref_buf and the divider, fast edge into a |
| XMxA (a, NAND2) | 3 / 4 | drives b, f, g and the reset NAND, on the critical path |
| XMxB, XMxC (latch) | 2 / 2 | the latch that blocks a served input |
| XMxF (f, NAND4) | 4 / 2 | the four-high stack needs the wider nMOS |
| XMxG (g, NAND3) | 2 / 2 | output set gate |
| XMxK, XMxL (stretch) | K: 0.5 (L 0.25) / 2, L: 1 / 1 (L 0.25) | fast leading edge, slow trailing edge |
| XMxS (NAND2) | 3 / 3 | output pulse |
| XMxP, XMxH, XMxT, XMxJ | 1.5 / 3, 3 / 6, 1 / 2, 3 / 6 | ~20 um of the pump's gate drivers on each output |
| XMZ (reset, NAND4) | 4 / 2 | |

The cell has 100 MOS devices.

### Linear range and the blind time

A tri-state detector cannot see an edge that arrives while it is being reset. In this
cell an edge that arrives while both outputs are on may be seen or lost, and an edge that
arrives after both outputs have fallen must be seen. `benches/pfd_slide.py` checks this:
it runs fb at fref x 1.01 and at fref x 0.99 for 110 reference cycles each (1.08 and 1.10
cycles of phase slip, so the phase error passes through more than 2 pi either way), and
compares the mean of up less dn over every reference cycle with two ideal tri-state
detectors on the same measured edges (one that sees every edge, one that loses the edges
that arrive during its reset), after the cell's own delay. The nearer one counts. The
worst deviation is printed in % of a period (`pfd_slide_dev_max_pct`). A lost edge gives
a deviation near 100 %. The measurement is in `coquel/pfd_slide.py` with its tests in
tests/test_pfd_slide.py.

## cp (circuits/cp.sp)

The pump steers each side's current either to out or to a dump node, and the ota holds
the dump node at out, so every source sees the same drain voltage whichever way it is
steered. The pMOS side sets Icp: XMNL1 feeds the pMOS reference XMPD, which XMPS and the
legs b1-b3 mirror, then a cascode XMPC and the switch pair XMPO (to out) and XMPX (to the
dump node). The nMOS side is half fixed (XMNS and its legs, mirrored from iref) and half
trim (XMNT, gate vtr from the ota), with the cascode XMNC and the switches XMNO and XMND.
At DC no current leaves the dump node, so up equals dn at dump = out. The replica loop is
the dump node's 4.7 pF times the ota into Rz (6.8 kOhm) and Cc (4.7 pF).

Hold acts at the switch gates: gpo = NAND(up, holdb) and gno = NOR(dnb, hold), with the
dump switches' gates built as the same stacks, so nothing sits in series with an out
switch. With hold high, out is tied to vmid through a transmission gate and both
currents go on flowing into the dump node.

### Setting Icp and the legs

Icp0 and the leg weights are parameters of the cell. The defaults give the present
values.

| parameter | default | sets |
|---|---|---|
| icp_units | 6 | Icp0 = icp_units x I_R (360 uA at I_R = 60 uA) |
| leg_scale | 1 | the b1, b2, b3 legs: 0.066, 0.135, 0.28 Icp0 times leg_scale |

icp_units scales XMNL1 (the pMOS reference current), XMNS and XMNT (the two halves of the
dn current) and the nMOS legs. leg_scale scales the pMOS legs XMPL_1-3 and the nMOS legs
XMNL_1-3. Each of these devices says in its comment what it sets. The devices that carry
the sum (XMPS, XMPC, the switches) were widened for every leg on at the window's top.
They do not yet hold the droop under 5 % at 1.3 times today's current (icp_units = 7.8
at leg_scale = 1), as the results below show.

To set other values in a deck, pass them on the instance:

```
XCP vdd 0 up upb dn dnb out iref b1 b2 b3 hold vmid cp icp_units=5 leg_scale=0.5
```

tb_cp and tb_cp_offset take them from their own `.param icp_units` and
`.param leg_scale` lines, which `scripts/tb.py --param icp_units=5 --param
leg_scale=0.5` sets for one run.

### Sizes

| devices | size (W / L, um) | why |
|---|---|---|
| XMPS | 150 / 0.2, 30 fingers | 6 I_R at ~0.1 V of Vsd |
| XMPL_1/2/3 | 11.4, 23.3, 48.3 / 0.2, times leg_scale | 0.066, 0.135, 0.28 of XMPS |
| XMPC | 360 / 0.13, 72 fingers | low Vdsat with every leg on, so it stays saturated at vdd - 0.3 V |
| XMPW, XMPLX | 3.2 / 0.13 | vcp diode and its leg: vcp high enough for XMPC at the window's top |
| XMPDC | 30 / 0.13 | reference cascode at XMPC's current density |
| XMPO, XMPX | 30 / 0.13, 6 fingers | up switches: less drop at the window's top; wider pulls the static offset at the top negative |
| XMNS, XMNT | 53 / 0.5, 7 / 0.5, times icp_units / 6 | fixed half, trim half |
| XMNL_1/2/3 | 8.05, 16.4, 34.2 / 0.5, times icp_units x leg_scale / 6 | dn side of the legs, so the trim current does not change with the code |
| XMNC | 64 / 0.13 | cascode, ~0.15 V of Vdsat at the window's bottom |
| XMNO, XMND | 16 / 0.13 | dn switches |
| XDPO, XDPX | 10 / 0.13 | up switch gate drivers |
| XDNO, XDNX | 4 (nMOS), 16 (pMOS) / 0.13 | dn switch gate drivers |
| XCD, XCC, XRZ | 4.7 pF, 4.7 pF, 6.8 kOhm | replica loop |

The cell has 55 MOS devices besides its ota.

## ota (circuits/ota.sp)

The ota is a folded cascode with a complementary input pair, so its gain holds over
0.3 V to vdd - 0.3 V. It was not changed here, and its figures (tb_ota: at least 37.5 dB
over the window and the corners, offset below 2.4 mV) were not rerun.

## Results

### pfd alone (tb_pfd)

ref and fb come from 50 Ohm pulse sources with 30 ps edges at 245 MHz, each through a
ref_buf, and the outputs drive the real pump with its out held at vdd/2 and the loop
filter on it. fb is late by dt, 15 points from -1 ns to +1 ns, and the widths of up and
dn are read in the fifth cycle at half supply. The reset is their width at dt = 0. The
dead zone is the offset of net width against dt on the negative branch less that on the
positive branch (10 and 20 ps either side), so a dead zone reads positive. The DR-8 run
holds rstb low over four cycles with edges arriving and releases it while ref is high.
Schematic.

| corner | reset (ps) | dead zone (ps) | net at dt = -10 / 0 / +10 ps | max abs(net - dt), abs(dt) <= 200 ps (ps) | ref -> up / fb -> dn (ps) | up/upb, dn/dnb skew (ps) | power (uW) | up / dn max while rstb low (mV) | first up after release (ps) | wall (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 394.1 | -4.0 | -9.9 / 1.3 / 12.8 | 8.5 | 383.8 / 383.5 | 4.1, 0.7 | 295 | 0.017 / 0.014 | 709 | 185.8 |
| slow | 552.8 | -4.0 | -9.5 / 1.8 / 13.3 | 9.0 | 536.1 / 535.5 | 3.7, -1.0 | 238 | 0.014 / 0.012 | 870 | 181.5 |
| fast | 290.4 | -4.3 | -10.2 / 1.1 / 12.6 | 8.0 | 284.5 / 284.5 | 2.4, -0.2 | 366 | 0.023 / 0.021 | 604 | 165.2 |


No dead zone: the dead-zone figure reads negative, since near zero the net width grows a
few ps faster than dt. The net width is dt plus a few ps up to 20 ps either side and dt
plus up to 8.5 ps out to 200 ps (tt), against 5.4 ps for the former dynamic cell.

Note that the DR-8 columns are the highest up and dn from 0.5 ns after rstb falls to the
end of the held cycles, with ref and fb edges still arriving. The first up pulse after
the release is dt plus the reset.

### Phase slide (benches/pfd_slide.py)

The deck (benches/tb_pfd_slide.sp) is tb_pfd's netlist with fb's source at fref x 1.01,
then at fref x 0.99, 460 ns each. Schematic.

| corner | fb 1 % fast: worst deviation (% of a period) | fb 1 % slow: worst deviation | reset (ps) | delay (ps) | phase slipped (cycles) | wall (s) |
|---|---|---|---|---|---|---|
| tt (pump before its headroom change) | 14.4 | 3.3 | 386 / 400 | 313 | 1.08 / 1.10 | 393.8 |
| slow (pump before its headroom change) | 16.0 | 4.4 | 540 / 561 | 438 | 1.08 / 1.10 | 396.4 |
| fast | 5.6 | 2.5 | 285 / 296 | 230 | 1.08 / 1.10 | 432.2 |

Rows marked "pump before its headroom change" were simulated with the pump's cascode, vcp
diode and up switches at their former sizes. Those devices do not load the pfd, whose
outputs see the same gate drivers either way. The worst deviation is printed by the bench
as it stands (the comparison with both ideal detectors), applied to those runs'
waveforms.

No cycle at any corner lost an edge after the reset (a lost edge reads near 100 %). At
tt the worst cycle (14.4 %) holds an fb edge that arrived 324 ps after the resetting ref
edge, inside the 386 ps reset, and was partly seen: its pulse began late.

### Pump (tb_cp)

The pump's out is held at vctrl through 50 Ohm with the loop filter, the window
comparators and a varactor-gate stand-in on it. up/upb and dn/dnb come as 40 ps edges
through 150 Ohm in windows of 0.4 and 1.2 ns, and iref is a 60 uA source. vctrl is swept
from 0.3 V to vdd - 0.3 V in 9 points at code 0 and again with every leg on. Icp is from
the up-only windows and the mismatch from the both-on windows, each by the difference of
the two widths. Droop is Icp against Icp at vdd/2, at 0.3 V and at vdd - 0.3 V. Icp at
codes 0, 8 and 15 is read at vdd/2 (code 8 is b3 alone, code 15 every leg). The hold
column is the largest move of out from vmid with hold high while the windows run. Power
is idle at code 0 with the 60 uA source. Schematic, defaults (icp_units 6, leg_scale 1)
unless named.

| corner | Icp code 0 (uA) | Icp code 8 (uA) | Icp code 15 (uA) | mismatch max (%) | droop code 0, 0.3 V / top (%) | droop every leg, 0.3 V / top (%) | droop max (%) | switching charge max (fC) | hold (mV) | power (uW) | wall (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 371.4 | 475.5 | 545.7 | 0.44 | 0.57 / -3.34 | 0.83 / -4.84 | 4.84 | 0.90 | 5.0 | 904 | 262.0 |
| slow | 370.4 | 472.6 | 540.9 | 0.17 | 0.43 / -3.02 | 0.69 / -5.20 | 5.20 | 1.67 | 6.3 | 831 | 231.6 |
| fast | 376.1 | 483.0 | 555.8 | 1.05 | 0.84 / -3.33 | 1.20 / -4.97 | 4.97 | 1.90 | 3.9 | 1000 | 243.7 |
| ss_cold | 341.0 | 431.5 | 491.4 | 0.69 | 0.45 / -3.32 | 0.67 / -4.81 | 4.81 | 1.04 | 8.5 | 786 | 435.2 |
| ff_hot | 393.7 | 505.1 | 580.6 | 0.33 | 0.84 / -2.90 | 0.82 / -4.57 | 4.57 | 1.53 | 3.7 | 901 | 234.2 |
| ss_bcs | 370.5 | 472.7 | 541.0 | 0.18 | 0.40 / -2.87 | 0.61 / -5.10 | 5.10 | 1.64 | 6.2 | 831 | 278.5 |
| ff_wcs | 376.2 | 483.2 | 556.0 | 1.05 | 0.84 / -3.34 | 1.24 / -4.99 | 4.99 | 1.92 | 4.0 | 1000 | 302.9 |
| slow, icp_units 5, leg_scale 0.5 | not run | | | | | | | | | |
| ff_hot, icp_units 7.8 | 528.8 | 668.2 | 759.4 | 0.44 | 0.91 / -4.61 | 1.19 / -6.97 | 6.97 | 1.73 | 3.7 | 1166 | 300.6 |
| ss_cold, icp_units 7.8 | not run | | | | | | | | | |

The ss_cold run was held paused for about three minutes to keep within two simulations at
once, so its wall time reads long.

The droop must stay under 5 % over the window at every corner and crossing with every
leg on. It is the window's top that limits it: the cascode XMPC runs out of room there
(see "cp: the up current drooped 6.8 % at the window's top with every leg on"). With the
present sizes the droop is within 5 % except at slow (-5.20 %) and ss_bcs (-5.10 %), both
ss at 125 C and 1.14 V. With icp_units = 7.8 (every leg on at 1.3 times
today's current) the droop at ff_hot reaches -6.97 %, so the sizes do not yet leave room
for the current to rise by 30 %. A re-centring that lowers the current (icp_units 5,
leg_scale 0.5) needs less room.

### Static offset in lock (tb_cp_offset)

The real ref_buf, pfd, cp with its ota, lpf and vwin, and a stand-in of the oscillator's
control input, with ref and fb from 50 Ohm sources at 245 MHz. vctrl is held near the
point through 10 kOhm. The offset is the phase t(fb) - t(ref) at the pfd's inputs at
which the pump leaves no net charge in a cycle, which is where a loop locks, from the
charge meter over the last 6 cycles of two segments 6 ps apart. Each cell gives the
offset at vctrl = 0.3 V / vdd/2 / vdd - 0.3 V. Schematic.

| run | code 8 (ps) | code 0 (ps) | code 15 (ps) | max abs (ps) | charge at zero phase, max abs (fC) | wall (s) |
|---|---|---|---|---|---|---|
| tt | 4.70 / 4.95 / -3.13 | 3.48 / 4.23 / -4.86 | 5.28 / 5.16 / -2.11 | 5.28 | 2.91 | 934.7 |
| slow | 4.66 / 5.60 / -0.80 | 4.27 / 5.35 / -2.78 | 4.86 / 5.84 / 0.04 | 5.84 | 3.55 | 953.9 |
| fast | 2.93 / 3.12 / -5.96 | 2.16 / 2.29 / -8.41 | 3.85 / 3.66 / -5.48 | 8.41 | 2.83 | 876.1 |
| tt, icp_units 5, leg_scale 0.5 | 2.62 / 3.20 / -5.83 | 2.08 / 2.58 / -6.98 | 3.04 / 3.41 / -4.96 | 6.98 | 2.09 | 1104.6 |
| slow, icp_units 5, leg_scale 0.5 | 3.63 / 4.48 / -3.41 | 3.26 / 4.19 / -4.62 | 3.43 / 4.82 / -2.81 | 4.82 | 2.08 | 934.2 |
| fast, icp_units 5, leg_scale 0.5, stopped at the deadline, points so far | 1.14 / 1.41 / -9.31 | -0.53 / 0.89 / -10.70 | - / - / - | - | - | - |

The aim is 5 ps at tt, slow and fast. It is missed at all three, by 0.3 ps at tt, 0.8 ps
at slow and 3.4 ps at fast with the defaults, and by 2 ps at tt with icp_units 5 and
leg_scale 0.5 (slow meets it there, at 4.82 ps, and the fast run was stopped at the
deadline after 6 of its 9 points, with -10.70 ps at code 0 and vdd - 0.3 V), because the points at the window's top lean negative while
the others lean positive (see "cp: the static offset spread past 5 ps with the static
pfd and the wider up switches"). The lock line of the loop is 20 ps.

## ref_buf (circuits/ref_buf.sp)

Two inverters, 1 / 2 um (nMOS / pMOS) and then 2 / 4 um. The first is a light load on the
50 Ohm source, the second drives the pfd's ref input, the logic divider's clock and ~8 fF
of wire with edges like the divider's on the fb side. Its figures (tb_ref_buf: 73 / 78 ps
of delay at tt, 39 / 35 ps edges) were taken with the former pfd's ref input (5 um of
gate). The static pfd's input inverter has 6 um, and tb_ref_buf was not rerun with it.

## What was run, and what was not

Run on the cells as committed, one ngspice thread each: the decks in the tables above,
with the command `scripts/tb.py DECK --corner CORNER [--param icp_units=5 --param
leg_scale=0.5]` or `benches/pfd_slide.py --corner CORNER`, and the pytest tests of the
slide measurement.

Not run: the transistor loop (the loop bench) and the model bench with the static pfd and
the reworked pump, so the loop's settling and the model's fit on them are not known; the
spur; tb_ota, tb_bias and tb_ref_buf (their cells or loads changed little, or not at
all); mismatch (Monte Carlo) on the pump's match and the static offset; the crossings of
tb_pfd, tb_cp_offset and the slide; the replica loop's AC loop gain with the 30 um
switches and the 360 um cascode.
