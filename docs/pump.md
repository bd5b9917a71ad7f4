# Pump, phase detector, reference buffer and amplifier

The charge pump (cp), its replica amplifier (ota, also the bias block's V-to-I), the
phase-frequency detector (pfd) and the reference buffer (ref_buf): topology, sizes and
why, and the figures measured on them. Ports and targets are those of "Coquel analog
blocks: interfaces and design targets"; the plan is the architecture's "Blocks and
ports" and "Budgets" (Loop, Reference spur); the pump answers the design review's DR-5
and the phase detector its DR-8.

Every figure below comes from the schematic (kit devices with junction areas and the
cells' wire estimates, no extraction), from the deck named beside it, run with
`scripts/tb.py` at the corner named. Corners: tt (tt, 1.2 V, 27 C), slow (ss, 1.14 V,
125 C, res/cap wcs), fast (ff, 1.26 V, -40 C, res/cap bcs); crossings run once:
ss_cold (ss, 1.14 V, -40 C, res/cap wcs) and ff_hot_lowv (ff, 1.14 V, 125 C, res/cap
bcs). Cell sizes: cp 45 MOS + ota 13 MOS, 1 rppd, 4 cap_cmim; pfd 34 MOS; ref_buf 4 MOS.

## ota (circuits/ota.sp)

**Topology.** One stage, complementary input. An nMOS pair (tail 30 uA) with a pMOS
mirror load and a pMOS pair (tail 30 uA) with an nMOS mirror load drive the same output
node, so their transconductances add: the nMOS pair carries the top of the input range,
the pMOS pair the bottom. ibias sinks I_R into a diode (XMB0); a 30 uA leg biases the
pMOS tail. No compensation inside: the user's load is the dominant pole.

| devices | size | why |
|---|---|---|
| XMN1/2 (nMOS pair) | 4 / 0.25 um | moderate inversion; L = 0.25 um keeps Vtn ~0.3 V (this kit's nMOS reaches ~0.2 V at 1 um), so the pair stays saturated with out at ~0.6 V up to vcm = vdd - 0.3 V |
| XMP1/2 (pMOS pair) | 8 / 0.25 um, 2 fingers | twice the nMOS width for a like gm |
| XMN3/4, XMP3/4 (loads) | 8 / 2 um, 4 / 2 um | long for output resistance |
| XMB0, XMTN, XMB1 | 8 / 1, 4 / 1, 4 / 1 um | I_R diode and two half-I_R legs |
| XMB2, XMTP | 16 / 1 um | pMOS bias diode and tail, wide for a low Vdsat |

**Figures** (tb_ota: out held at 0.6 V by a DC-only fixture, 1 pF load, vcm 0.3 V to
vdd - 0.3 V in 9 points; power includes the 60 uA of ibias):

| corner | gain mid (dB) | gain at 0.3 V | gain at vdd - 0.3 V | max offset (mV) | UGF mid (MHz) | PM mid (deg) | power (uW) |
|---|---|---|---|---|---|---|---|
| tt | 25.6 | 25.3 | 18.5 | 5.6 | 55.5 | 75.7 | 173 |
| slow | 24.3 | 23.8 | 14.6 | 29.5 | 41.4 | 75.6 | 156 |
| fast | 26.3 | 25.5 | 16.5 | 6.0 | 69.1 | 76.1 | 192 |
| ss_cold | 27.2 | 26.0 | 23.2 | 9.6 | 51.4 | 72.8 | 144 |
| ff_hot_lowv | 23.7 | 18.8 | 12.6 | 11.2 | 48.7 | 76.9 | 171 |

The offset is systematic: the input that holds out at 0.6 V where the one working pair's
own resting level is elsewhere (largest at vdd - 0.3 V, where only the nMOS pair works).
The gain is modest (single stage; this kit's nMOS has gm/gds ~25-50 at any length); in
the pump it needs little (below), in the bias block it sets I_R to within ~offset/vmid.

## cp (circuits/cp.sp)

**Topology.** Current steering, cascoded, each side's current steered either to out or
to a dump node:

- pMOS side: XMPS (6 I_R) plus the b1-b3 legs (gate-switched: an nMOS pass to vgpm or a
  pMOS pull-up to vdd, so a leg's drain sees nothing extra), cascode XMPC, then the
  switch pair XMPO (upb, to out) / XMPX (up, to dump). The pMOS side sets Icp.
- nMOS side: half fixed (XMNS and legs sized like the pMOS legs, mirrored from iref),
  half trim (XMNT, gate vtr), cascode XMNC, switch pair XMNO (dn, to out) / XMND (dnb,
  to dump).
- Replica loop: the ota compares dump with out and drives vtr. At DC no current leaves
  the dump node, so the two sides are equal at dump = out, and each source sees the same
  drain voltage whichever way it is steered. The loop is an integrator (Cd 4.7 pF on the
  dump node) times the ota into Rz (6.8 kOhm rppd) + Cc (4.7 pF): a zero at ~5 MHz. The
  trim carries ~180 uA, so vtr moves by less than ~0.1 V over the window and stays where
  the ota keeps gain (0.53-0.69 V over the corners at mid-rail).
- Bias: XMNL1 feeds the pMOS reference diode XMPD; XMNL1 works at XMN0's Vds (its
  cascode XMNLC is biased by the replica stack XMPLX/XMNX/XMN0R) and XMPD at XMPS's Vsd
  (wide-swing cascode XMPDC), so 6 I_R holds over corners. The stack's feed comes off
  vcp (XMNL2 -> XMPW), not off vgpm: there is no zero-current state. Cascode gates vcp,
  vcn come from narrow diodes, each with 0.6 pF of cap_cmim against the switching edges.
- Hold: a transmission gate in each out path (XMPH/XMPHN, XMNH/XMNHP) opens, and the
  transmission gate XMTN/XMTP ties out to vmid. The currents keep flowing into the dump
  node, so the replica loop is settled at the wake.
- dn and dnb carry dummy gates (XMDL1/2) so that the pfd sees the same load on both
  pairs (its ref -> up and fb -> dn delays then match).

| devices | size | why |
|---|---|---|
| XMPS | 150 / 0.2 um, 30 fingers | 360 uA at ~0.13 V of Vsd (window top vdd - 0.3 V) |
| XMPL_1/2/3 | 11.4, 23.3, 48.3 / 0.2 um | 0.066, 0.135, 0.28 of XMPS |
| XMPC | 160 / 0.13 um | ~0.15 V of Vdsat at 530 uA (code 7) |
| XMPO, XMPX | 24 / 0.13 um | switches: small for channel charge, ~40 fF of gate for the pfd |
| XMPH + XMPHN | 96 + 16 um | hold gate: static gate, wide for a small drop at both ends |
| XMNS, XMNT | 53 / 0.5, 7 / 0.5 um | fixed half, trim half |
| XMNL_1/2/3 | 8.05, 16.4, 34.2 / 0.5 um | sized so the trim current does not change with the code |
| XMNC | 64 / 0.13 um | ~0.15 V of Vdsat (window bottom 0.3 V) |
| XMNO, XMND | 8 / 0.13 um | switches |
| XMNH + XMNHP | 32 + 48 um | hold gate |
| XMN0 | 15 / 0.5 um | I_R diode, unit of the nMOS mirrors |
| XCD, XCC, XRZ | 4.7 pF, 4.7 pF, 6.8 kOhm | replica loop: hold of the dump node, zero, crossover |

**Replica loop.** AC loop gain with the loop broken at the ota's input (a design deck
on a copy of the cell with the dump node brought out; not kept), vctrl at five points
over the window: crossover 29-55 MHz at tt, 10-27 MHz slow, 37-92 MHz fast, 42-64 MHz
ss_cold, 16-32 MHz ff_hot_lowv; phase margin 55-96 deg everywhere. A single-sided pulse
moves the dump node by Icp t / 4.7 pF and the trim current through Rz: the dn-only
windows of tb_cp (0.4 and 1.2 ns) give an Idn above Icp by up to 11 % at tt, 4 % at
slow and 22 % at fast (printed, not used). In lock up
and dn overlap and the dump node stays quiet.

**Figures** (tb_cp: out held at vctrl through 50 Ohm with the loop filter (lpf.sp), the
window comparators (vwin.sp) and a varactor-gate stand-in on it; up/upb/dn/dnb as real
edges, 40 ps through 150 Ohm; iref a 60 uA source; vctrl 0.3 V to vdd - 0.3 V in 9
points at code 0. Icp from up-only windows of 0.4 and 1.2 ns, mismatch from both-on
windows, both by the difference of the two widths. Droop: Icp against Icp at vdd/2.
Switching charge: what a 0.4 ns both-on window leaves beside (Iup - Idn) w. Hold: with
the holding source lifted and hold high, the largest move of out from vmid while the
windows run, and its offset at the end. Power: idle, code 0, the 60 uA iref source
included.)

| corner | Icp at vdd/2 (uA) | mismatch max (%) | droop at 0.3 V (%) | droop at vdd - 0.3 V (%) | switching charge max (fC) | Icp code 7 / code 0 | hold: out - vmid max / end (mV) | power (uW) |
|---|---|---|---|---|---|---|---|---|
| tt | 366.6 | 1.13 | +0.87 | -3.44 | 1.45 | 1.471 | 15.2 / 0.01 | 806 |
| slow | 365.0 | 3.36 | +0.89 | -4.36 | 3.39 | 1.454 | 17.0 / 0.01 | 744 |
| fast | 371.8 | 2.79 | +0.95 | -4.10 | 5.74 | 1.482 | 13.0 / 0.01 | 884 |
| ss_cold | 338.4 | 1.59 | +1.21 | -2.58 | 3.19 | 1.438 | 21.6 / -0.01 | 698 |
| ff_hot_lowv | 387.7 | 2.63 | +0.82 | -4.33 | 2.49 | 1.474 | 10.0 / -0.01 | 806 |

DR-5 (up = dn within 5 % and droop under 5 % over 0.3 V to vdd - 0.3 V at slow and fast):
met at every corner and both crossings above; the worst are slow's 3.36 % (at 0.3 V)
and 4.36 % (at vdd - 0.3 V).

Icp by code at vdd/2, tt (tb_cp): 366.6, 391.5, 417.1, 441.2, 469.9, 493.2, 517.0, 539.4
uA for codes 0-7 (b1 the LSB), ratios 1, 1.068, 1.138, 1.203, 1.282, 1.345, 1.410, 1.471
against 1, 1.066, 1.135, 1.201, 1.280, 1.346, 1.415, 1.481 wanted.

Switching charge as a static phase offset (charge / Icp): at most 4 ps at tt and 16 ps
at fast (at vdd - 0.3 V); in mid-window 1-4 ps.

Power: 806 uW at tt in tb_cp includes the 72 uW of the iref source; the cell with its ota
draws ~0.61 mA at code 0 and ~0.79 mA at code 7 (tt operating point).

## pfd (circuits/pfd.sp)

**Topology.** Tri-state, rising-edge, with a NAND reset: rst = NAND(NAND(up, dn), rstb).
Each side is a dynamic edge cell: a precharge node a (pMOS pair in series: input low and
no reset), an evaluate node b (pulled low by the input edge through two nMOS while a is
high), a weak always-on pull-up on b, and an output stage: c = inverter of b; upb = c
through an inverter, up = c through an always-on transmission gate, so up and upb cross
together. rst clears a, b returns high, the outputs fall; a stays low while the input
stays high, so a reset that ends with the input high leaves no stale pulse. The reset
loop itself (two NANDs, clearing of a and b, output stage) is the reset-path delay that
removes the dead zone; no separate delay line. rstb low holds rst high.

| devices | size | why |
|---|---|---|
| XMP1/XMP2 | 1 / 0.13 um | precharge of a |
| XMN1 | 1.5 / 0.13 um | reset clears a: sized for a short reset loop |
| XMP3 | 3 / 0.13 um | pulls b high once a is cleared |
| XMN2/XMN3 | 1 / 0.13 um | evaluate on the input edge |
| XMK | 0.15 / 0.5 um | weak pull-up: one DC state for b |
| XMI1 (c) | 6 / 3 um | drives upb's inverter and up through the gate |
| XMI2 (upb, dnb) | 6 / 3 um | ~40 fF of pump switch gate |
| XMT (gate to up, dn) | 3 / 1.5 um | matches the inverter's delay |
| XMA1-4, XMB1-4 | 0.5-2 um | the two reset NANDs |

**Figures** (tb_pfd: ref and fb from 50-Ohm pulse sources with 30 ps edges at 245 MHz,
each through a ref_buf; outputs into the real cp with its out held at vdd/2 and the loop
filter; fb late by dt, 15 points from -1 ns to +1 ns; widths in the fifth cycle at
vdd/2; delays from the source to the output at vdd/2):

| corner | reset pulse (ps) | net at dt = -10 / 0 / +10 ps | max abs(net - dt), abs(dt) <= 200 ps (ps) | ref -> up / fb -> dn (ps) | up/upb, dn/dnb skew (ps) | power (uW) |
|---|---|---|---|---|---|---|
| tt | 210.6 | -14.0 / -3.2 / +7.6 | 6.0 | 243.4 / 240.5 | 7.4, 7.1 | 145 |
| slow | 295.9 | -14.9 / -4.0 / +6.9 | 7.2 | 341.6 / 337.7 | 10.8, 10.0 | 105 |
| fast | 155.8 | -14.1 / -3.4 / +7.5 | 5.9 | 182.0 / 179.3 | 6.1, 7.1 | 166 |
| ss_cold | 285.0 | -13.9 / -3.2 / +7.8 | 5.3 | 331.1 / 327.9 | 7.8, 7.3 | 109 |
| ff_hot_lowv | 199.3 | -15.1 / -4.0 / +6.6 | 7.5 | 231.5 / 227.5 | 9.9, 10.6 | 137 |

No dead zone: the net width (up - dn) follows dt through zero, 10.8-10.9 ps of net width
per 10 ps of dt around zero over the corners, with a fixed offset of 3-4 ps (the
residual of ref -> up against fb -> dn). Over -1 ns to +1 ns at tt: net = dt - 8.7 ps at -1 ns and dt + 1.7 ps at
+1 ns (tb_pfd, tt).

DR-8 (tb_pfd, second run: rstb low over cycles 2-6 with ref and fb edges arriving, fb
0.3 ns late, released 0.5 ns after the ref edge of cycle 6 while ref is high): up and dn
stayed below 0.8 mV and upb, dnb above vdd - 0.1 mV from 0.5 ns after rstb fell to the end
of cycle 6, at every corner and both crossings (largest: 0.79 mV, fast); no pulse at
release; the first up pulse after release (cycle 7) was 498 ps at tt (dt + reset), 579 ps
slow, 446 ps fast, 568 ps ss_cold, 486 ps ff_hot_lowv.

## ref_buf (circuits/ref_buf.sp)

Two inverters: 1 / 2 um (nMOS / pMOS) first, 2 / 4 um second. The first is a light load
on the 50-Ohm source; the second drives the pfd's ref input, the logic divider's clock
and ~8 fF of wire with edges like the divider's on the fb side.

**Figures** (tb_ref_buf: 50-Ohm source, 30 ps edges, 245 MHz; loads: the real pfd's ref
input, a stand-in of the div4_tspc clock input (two 1 um nMOS and one 2 um pMOS gate;
the cell does not exist yet), 8 fF of wire):

| corner | delay rise / fall (ps) | out rise / fall, 20-80 % (ps) | duty (%) | power (uW) |
|---|---|---|---|---|
| tt | 69.9 / 72.7 | 32.6 / 30.7 | 50.07 | 15.0 |
| slow | 97.0 / 98.9 | 44.5 / 42.8 | 50.05 | 13.2 |
| fast | 53.3 / 54.3 | 24.3 / 23.6 | 50.02 | 17.0 |
| ss_cold | 91.4 / 94.9 | 39.2 / 38.2 | 50.08 | 13.3 |
| ff_hot_lowv | 66.3 / 66.1 | 31.7 / 31.5 | 50.00 | 13.9 |

The buffer's delay is a fixed shift of the reference; what matters to the loop is that
the pfd's two inputs see like edges and like loads (tb_pfd drives both through a
ref_buf).

## What was run, and what was not

Run (schematic, scripts/tb.py, one ngspice at a time): tb_ota, tb_cp, tb_pfd and
tb_ref_buf at tt, slow and fast and at both crossings (ss_cold, ff_hot_lowv). Wall time
of one run on one core: tb_cp 67-104 s, tb_pfd 46-51 s, tb_ref_buf ~1.5 s, tb_ota <1 s.

Not run: the passives-against-transistors crossing (tt devices with res/cap wcs and
bcs); mismatch (Monte Carlo) on the pump's up/dn match and the ota's offset; the pump with
the real pfd in lock (the loop and spur benches cover it); the div4_tspc's real clock
input on ref_buf (stand-in above); noise. The varactor load on vctrl in tb_cp is a
stand-in (a pMOS gate, 10 um x 1 um).

## Open points

- The ota's gain at vcm = vdd - 0.3 V is 12.6-18.5 dB over the corners and crossings
  (ff_hot_lowv lowest); in the pump it leaves the dump node up to ~40 mV from vctrl at
  the window's ends, which is where the pump's 2.6-3.4 % mismatch at slow, fast and
  ff_hot_lowv comes from. A folded-cascode ota would remove it, at ~8 more devices.
- The pump's Icp at vdd/2 moves from 338 uA (ss_cold) to 388 uA (ff_hot_lowv) for a
  fixed I_R, and 365-372 uA over tt, slow, fast.
- The dn-side trim responds to single-sided pulses through the loop's proportional path
  (11 % more Idn at tt and 22 % at fast, averaged over 0.4-1.2 ns of a dn-only pulse); in
  lock the pulses overlap and this does not act, in acquisition it adds gain to dn
  pulses only, growing with their length. A slower replica loop (larger Cc and Cd) would
  shrink it; not measured in a loop.
- With hold high and up pulses still arriving, out moves by 10-22 mV for a few ns (the
  switch node's charge through the open hold gate); the pfd is held in reset whenever
  hold is high, so no such pulses arrive in use.
