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
125 C, res/cap wcs), fast (ff, 1.26 V, -40 C, res/cap bcs). The crossings ss_cold (ss,
1.14 V, -40 C, res/cap wcs) and ff_hot_lowv (ff, 1.14 V, 125 C, res/cap bcs) were run
with tb_cp, tb_pfd and tb_cp_offset on the present pump with the dynamic pfd that came
before the static one; the other decks' crossings were run on the cells before the
static-offset rework only, and are not quoted. Cell sizes: cp 55 MOS + ota 21 MOS,
1 rppd, 4 cap_cmim; pfd 76 MOS; ref_buf 4 MOS (cp + pfd + ota: 152 MOS, against 114 with
the dynamic pfd and 94 before the static-offset rework of "Static offset in lock" below).

## ota (circuits/ota.sp)

**Topology.** Folded cascode with a complementary input pair. The nMOS pair (tail
I_R/2) folds into the top folding nodes (pMOS sources XMT1/XMT2 at 1.25 x its tail, pMOS
cascodes XMC1/XMC2); the pMOS pair (tail I_R/2) folds into the bottom nodes (a wide-swing
cascode nMOS mirror XMM1/XMM2 with cascodes XMD1/XMD2, gates on c1). The two pairs'
transconductances add in one cascoded output branch, and neither pair's saturation
depends on the output level (their drains sit ~0.2 V from the rails), so the gain holds
over the whole window with out anywhere in ~0.45-0.85 V. Every current scales with
ibias (60 uA from the pump, ~25 uA from the bias block). No compensation inside: the
user's load is the dominant pole.

| devices | size | why |
|---|---|---|
| XMN1/2 (nMOS pair) | 4 / 0.25 um | moderate inversion; L = 0.25 um keeps Vtn ~0.3 V (this kit's long nMOS reaches ~0.2 V) |
| XMP1/2 (pMOS pair) | 8 / 0.25 um, 2 fingers | twice the nMOS width for a like gm |
| XMT1/2 (folding sources) | 20 / 1 um | 1.25 x the pMOS reference: above the nMOS pair's whole tail, the cascodes never starve |
| XMC1/2, XMD1/2 (cascodes) | 8 / 0.5 um, 4 / 0.5 um | output resistance; L = 0.5 um |
| XMM1/2 (mirror) | 6 / 1 um | wide-swing cascode mirror, gates on c1 |
| XMB0, XMB1, XMB3, XMTN | 8, 4, 2, 4 / 1 um | I_R diode and its I_R/2, I_R/4, I_R/2 legs |
| XMB2, XMTP, XMB4 | 16, 16, 8 / 1 um | pMOS reference diode, pMOS tail, cascode-bias leg |
| XMBP, XMBN | 2 / 1 um, 1 / 2 um | narrow diodes for the cascode gates (vbpc ~vdd - 0.7 V, vbnc ~0.7 V) |

**Figures** (tb_ota: out held at 0.6 V by a DC-only fixture, 1 pF load, vcm 0.3 V to
vdd - 0.3 V in 9 points; power includes the 60 uA of ibias; schematic):

| corner | gain min (dB) | gain at 0.3 V / mid / vdd - 0.3 V (dB) | max offset (mV) | UGF mid (MHz) | UGF min (MHz) | PM mid (deg) | power (uW) |
|---|---|---|---|---|---|---|---|
| tt | 39.8 | 39.8 / 47.5 / 44.6 | 1.33 | 59.1 | 32.9 | 81.6 | 261 |
| slow | 37.5 | 37.5 / 43.4 / 41.0 | 2.32 | 44.3 | 27.3 | 82.0 | 240 |
| fast | 41.1 | 41.1 / 49.2 / 46.5 | 1.50 | 73.7 | 39.4 | 81.3 | 287 |

Against the single-stage ota it replaces (18.5 dB at tt and 14.6 dB at slow at vcm =
vdd - 0.3 V, offset up to 29.5 mV at slow, 13 MOS; see "cp: up/dn mismatch near 5 % at
the window's ends at slow"), the gain at the window's ends rose by ~20-25 dB for 8 more
devices and ~75 uA more supply current at I_R = 60 uA (tb_ota power 261 against 173 uW at
tt). In the pump it pays for itself: with the single-stage ota on the
reworked pump and pfd, tb_cp_offset gave up to -21.5 ps at slow and +13.9 ps at fast (at
vctrl = vdd - 0.3 V; see "cp: the single-stage ota left up to 21 ps of static offset at
the window's top"), against 4.62 and 2.44 ps with this one (both with the first vctrl stand-in). Crossings (ss_cold, ff_hot_lowv)
not rerun on this version.

In the bias block (ibias ~25 uA there; tb_bias, schematic): I_R = 60.17 uA at tt, 50.94
slow, 70.85 fast (60.22, 50.91, 71.13 with the single-stage ota); start-up 83.9 ns tt,
98.7 slow, 69.6 fast (64.9, 80.1, 48.8 before), overshoot under 0.01 % (3.4-3.8 %
before); the bias block's own power 254 uW at tt (216 before).

## cp (circuits/cp.sp)

**Topology.** Current steering, cascoded, each side's current steered either to out or
to a dump node:

- pMOS side: XMPS (5 I_R) plus the b1-b3 legs (gate-switched: an nMOS pass to vgpm or a
  pMOS pull-up to vdd, so a leg's drain sees nothing extra), cascode XMPC, then the
  switch pair XMPO (gate gpo, to out) / XMPX (gate gpx, to dump). The pMOS side sets Icp.
- nMOS side: half fixed (XMNS and legs sized like the pMOS legs, mirrored from iref),
  half trim (XMNT, gate vtr), cascode XMNC, switch pair XMNO (gate gno, to out) / XMND
  (gate gnx, to dump).
- Switch gate drivers: gpo = NAND(up, holdb), gpx = NOT upb, gno = NOR(dnb, hold),
  gnx = NOT dn. gpx and gnx are built as the same gate stacks as gpo and gno (with one
  always-on series device each), so the four switch gates move alike. Nothing sits in
  series with a switch: the out and dump paths see the same devices.
- Replica loop: the ota compares dump with out and drives vtr. At DC no current leaves
  the dump node, so the two sides are equal at dump = out, and each source sees the same
  drain voltage whichever way it is steered. The loop is an integrator (Cd 4.7 pF on the
  dump node) times the ota into Rz (6.8 kOhm rppd) + Cc (4.7 pF): a zero at ~5 MHz. The
  trim carries ~150 uA, so vtr moves by less than ~0.1 V over the window.
- Bias: XMNL1 feeds the pMOS reference diode XMPD; XMNL1 works at XMN0's Vds (its
  cascode XMNLC is biased by the replica stack XMPLX/XMNX/XMN0R) and XMPD at XMPS's Vsd
  (wide-swing cascode XMPDC), so 5 I_R holds over corners. The stack's feed comes off
  vcp (XMNL2 -> XMPW), not off vgpm: there is no zero-current state. Cascode gates vcp,
  vcn come from narrow diodes, each with 0.6 pF of cap_cmim against the switching edges.
- Hold: hold high forces gpo high and gno low, so both out switches are off and the
  pump puts no charge either way into out; the transmission gate XMTN/XMTP ties out to
  vmid. With the pfd in reset (as it is whenever hold is high) both currents keep
  flowing into the dump node, so the replica loop is settled at the wake.

| devices | size | why |
|---|---|---|
| XMPS | 125 / 0.2 um, 25 fingers | 300 uA at ~0.13 V of Vsd (window top vdd - 0.3 V); Icp0 sets the loop's bandwidth on the measured Kvco |
| XMPL_1/2/3 | 2.85, 5.83, 12.1 / 0.2 um | 0.02, 0.04, 0.084 of XMPS: they offset only part of Kvco's fall with the code, which is least at slow |
| XMPC | 160 / 0.13 um | ~0.15 V of Vdsat at 530 uA (code 7) |
| XMPO, XMPX | 22 / 0.13 um, 4 fingers | switches; the width at which the up side's edge charge balances the dn side's in lock |
| XMNS, XMNT | 44.2 / 0.5, 5.83 / 0.5 um | fixed half, trim half; scaled with XMPS, so vtr keeps its bias |
| XMNL_1/2/3 | 2.01, 4.1, 8.55 / 0.5 um | sized so the trim current does not change with the code |
| XMNC | 64 / 0.13 um | ~0.15 V of Vdsat (window bottom 0.3 V) |
| XMNO, XMND | 16 / 0.13 um, 2 fingers | switches; turn on within the up switch's time |
| XDPO1-4, XDPX1-3 | 10 / 0.13 um | gpo, gpx: each drives a 22 um switch gate (~30 fF), fast beside the ~250 ps pulses |
| XDNO1-4, XDNX1,3,4 | 4 / 0.13 um (nMOS), 16 / 0.13 um (pMOS) | gno, gnx: the pMOS stack 4 x the nMOS for a like edge |
| XMN0 | 15 / 0.5 um | I_R diode, unit of the nMOS mirrors |
| XCD, XCC, XRZ | 4.7 pF, 4.7 pF, 6.8 kOhm | replica loop: hold of the dump node, zero, crossover |

Every pfd output sees ~20 um of driver gate (up: XDPO1 + XDPO3, upb: XDPX1 + XDPX3, dn:
XDNX1 + XDNX3, dnb: XDNO1 + XDNO3), so the pfd's four outputs carry like loads.

**Replica loop.** Its stability over the window and the corners is given in "Replica
loop stability" below. A single-sided pulse moves
the dump node by Icp t / 4.7 pF and the trim current through Rz: the dn-only windows of
tb_cp (0.4 and 1.2 ns) give an Idn above Icp by up to 11.1 % at tt, 4.1 % at slow and
22.8 % at fast (11.6, 4.2 and 23.6 % at Icp0 = 6 I_R, with 15.7 % at ss_cold and 5.2 % at
ff_hot_lowv; printed, not used). In lock up and dn overlap and the dump node stays
quiet.

**Figures** (tb_cp: out held at vctrl through 50 Ohm with the loop filter (lpf.sp), the
window comparators (vwin.sp) and a varactor-gate stand-in on it; up/upb/dn/dnb as real
edges, 40 ps through 150 Ohm; iref a 60 uA source; vctrl 0.3 V to vdd - 0.3 V in 9
points at code 0. Icp from up-only windows of 0.4 and 1.2 ns, mismatch from both-on
windows, both by the difference of the two widths. Droop: Icp against Icp at vdd/2.
Switching charge: what a 0.4 ns both-on window leaves beside (Iup - Idn) w. Hold: with
the holding source lifted and hold high, the largest move of out from vmid while the
windows run, and its offset at the end. Power: idle, code 0, the 60 uA iref source
included. Schematic.)

| corner | Icp at vdd/2 (uA) | mismatch max (%) | droop at 0.3 V (%) | droop at vdd - 0.3 V (%) | switching charge max (fC) | Icp code 7 / code 0 | hold: out - vmid max / end (mV) | power (uW) |
|---|---|---|---|---|---|---|---|---|
| tt | 311.8 | 0.32 | +0.30 | -2.96 | 1.12 | 1.152 | 5.2 / 0.00 | 816 |
| slow | 311.2 | 0.30 | +0.23 | -3.48 | 1.18 | 1.149 | 6.4 / -0.01 | 750 |
| fast | 314.7 | 0.51 | +0.56 | -2.90 | 1.59 | 1.153 | 4.0 / 0.00 | 903 |
| tt, Icp0 = 6 I_R | 368.6 | 0.24 | +0.44 | -3.51 | 1.23 | 1.478 | 5.2 / 0.00 | 885 |
| slow, Icp0 = 6 I_R | 367.1 | 0.31 | +0.38 | -4.41 | 1.63 | 1.463 | 6.4 / -0.01 | 814 |
| fast, Icp0 = 6 I_R | 372.8 | 0.48 | +0.63 | -3.28 | 1.68 | 1.488 | 4.0 / 0.00 | 976 |
| ss_cold, Icp0 = 6 I_R | 341.5 | 0.23 | +0.41 | -2.71 | 0.87 | 1.452 | 8.6 / -0.00 | 771 |
| ff_hot_lowv, Icp0 = 6 I_R | 389.3 | 0.37 | +0.52 | -3.81 | 1.49 | 1.477 | 3.8 / -0.00 | 883 |

The rows marked Icp0 = 6 I_R are the pump before the loop was re-centred (XMPS 150 um,
legs at 0.066, 0.135 and 0.28 Icp0, XMNS 53 um, XMNT 7 um); at Icp0 = 5 I_R the
crossings have not been run. The same cascodes and switches now carry ~0.85x the current,
so the droop at the window's top is smaller (-3.48 % against -4.41 % at slow). At slow
the deck's first operating point reports a singular matrix at vwin's resistor before
the source stepping that every run of this deck uses, so `scripts/tb.py` exits with 1
although every figure is printed; the pump before the re-centring gives no such notice
at slow.

DR-5 (up = dn within 5 % and droop under 5 % over 0.3 V to vdd - 0.3 V at slow and fast):
met at tt, slow, fast and both crossings at Icp0 = 6 I_R, the worst being fast's 0.48 %
mismatch and slow's -4.41 % droop (at vdd - 0.3 V), and at tt, slow and fast at
Icp0 = 5 I_R (at most 0.51 % and -3.48 %). Before
this rework (single-stage ota, series hold gates) the worst were 3.36 % and -4.36 %, both
at slow.

Icp by code at vdd/2, tt (tb_cp): 311.8, 318.5, 325.2, 331.8, 339.4, 345.9, 352.5, 359.0
uA for codes 0-7 (b1 the LSB), ratios 1, 1.021, 1.043, 1.064, 1.088, 1.109, 1.131, 1.152
against 1, 1.020, 1.040, 1.060, 1.084, 1.104, 1.124, 1.144 wanted. The single-finger
legs run ~0.7 % of Icp0 above their width ratio at code 7.

Power: 816 uW at tt in tb_cp includes the 72 uW of the iref source; the cell with its ota
draws ~0.62 mA at code 0 (tt).

### Static offset in lock

tb_cp_offset (the real ref_buf, pfd, cp with its ota, lpf and vwin, and a stand-in of the
oscillator's control input; ref and fb from 50-Ohm sources with 30 ps edges at 245 MHz;
vctrl held near the point through 10 kOhm): the phase t(fb) - t(ref) at the pfd's inputs
at which the pump leaves zero net charge a cycle, which is where a loop locks; the charge
comes from a charge meter on the pump's ammeter (1 pF fed by a current-controlled source
in the bench), over the last 6 cycles of two segments 6 ps apart. Schematic.

| corner | code 8: 0.3 V / vdd/2 / vdd - 0.3 V (ps) | code 0 (ps) | code 15 (ps) | max abs (ps) | charge at zero phase, max abs (fC) | wall (s) |
|---|---|---|---|---|---|---|
| tt | -0.45 / -0.27 / -2.99 | -0.78 / -0.23 / -3.14 | -0.28 / -0.21 / -2.83 | 3.14 | 0.89 | 491 |
| slow | -2.21 / -1.58 / -3.64 | -2.06 / -1.70 / -4.08 | -1.78 / -1.40 / -3.40 | 4.08 | 1.18 | 502 |
| fast | -1.09 / +0.99 / -3.39 | -0.63 / -0.05 / -3.47 | -0.88 / -0.02 / -3.44 | 3.47 | 1.11 | 462 |
| tt, dynamic pfd | +1.19 / -1.42 / -3.34 | +1.21 / -1.29 / -3.08 | +1.05 / -1.39 / -3.49 | 3.49 | 1.14 | 820 |
| slow, dynamic pfd | -1.23 / -1.59 / -4.76 | -0.90 / -1.54 / -4.80 | -1.55 / -1.71 / -4.74 | 4.80 | 1.58 | 817 |
| fast, dynamic pfd | +3.33 / -0.70 / -2.19 | +2.99 / -0.66 / -1.82 | +3.15 / -0.59 / -2.22 | 3.33 | 0.95 | 765 |
| tt, Icp0 = 6 I_R | +0.39 / -1.44 / -3.57 | +0.83 / -1.32 / -3.28 | -0.00 / -1.57 / -3.72 | 3.72 | 1.80 | 336 |
| slow, Icp0 = 6 I_R | -2.53 / -1.93 / -4.38 | -1.72 / -1.63 / -4.78 | -3.17 / -2.20 / -4.13 | 4.78 | 1.85 | 348 |
| fast, Icp0 = 6 I_R | +2.21 / -0.30 / -2.45 | +2.72 / -0.44 / -2.04 | +2.23 / -0.30 / -2.58 | 2.72 | 1.24 | 335 |
| tt, first vctrl stand-in | +0.35 / -1.42 / -3.44 | +0.80 / -1.29 / -3.15 | -0.06 / -1.55 / -3.58 | 3.58 | 1.75 | 343 |
| slow, first vctrl stand-in | -2.91 / -1.92 / -4.19 | -1.74 / -1.60 / -4.62 | -3.31 / -2.19 / -3.94 | 4.62 | 1.77 | 341 |
| fast, first vctrl stand-in | +2.31 / -0.27 / -2.34 | +2.44 / -0.56 / -1.97 | +1.98 / -0.24 / -2.41 | 2.44 | 1.19 | 334 |
| ss_cold | -4.81 / -4.82 / -5.49 | -3.39 / -4.36 / -5.46 | -5.53 / -5.08 / -5.37 | 5.53 | 2.59 | 355 |
| ff_hot_lowv | +1.76 / -0.46 / -4.16 | +2.21 / -0.99 / -4.61 | +1.63 / -0.30 / -3.88 | 4.61 | 1.95 | 337 |

The first three rows are the pump as built (Icp0 = 5 I_R) with the static pfd
(`scripts/tb.py tb_cp_offset --corner CORNER`, 2026-12-23, two runs at once on a shared
host). The rows marked "dynamic pfd" are the same pump with the dynamic cell that the
static pfd replaced, run on a shared host, two at once, which doubles the wall time. The
rows marked Icp0 = 6 I_R, "first vctrl stand-in" and the two crossings are the pump
before the loop was re-centred (see the tb_cp table above), with the dynamic pfd. The
first nine rows load vctrl with a stand-in of the present oscillator's
control input (vco_core's XRG, ~2 kOhm, to ~0.5 pF of varactor gates); the rows marked
"first vctrl stand-in", and the two crossings, with that of the first oscillator (two
2.5 kOhm rppd to ~0.32 pF each); the crossings were not rerun with the new stand-in or
at Icp0 = 5 I_R.
Aim |offset| <= 5 ps everywhere (the lock line is 20 ps): met at tt, slow and fast with
the static pfd, the largest 4.08 ps (slow, code 0, vdd - 0.3 V; 4.80 ps with the dynamic
pfd). The pump's switch sizes were not changed for the static pfd. At Icp0 = 6 I_R it was met at ff_hot_lowv
(4.61 ps) and missed by 0.5 ps at ss_cold, where all nine points sat at -3.4 to -5.5 ps
(largest 5.53 ps, code 15, 0.3 V). The lower Icp0 did not raise the offset, because the
charge left at zero phase fell with it (at most 1.14 fC at tt, against 1.80 fC). The
slope of charge against phase that the deck sees near zero (printed as
cp_off_pN_gain_ua) is 261-361 uA, near each code's Icp (326-557 uA at 6 I_R). The
deck's first guess still divides by the former nominal Icp (366 uA and the former leg
weights); the points lie within a few ps of each other, so the guess stays well inside
the second run's 3 ps bracket. The same deck (with its former charge measure, a .meas integral of
the ammeter's current, good to ~1 fC a cycle, ~3 ps) on the cells before this rework
(series hold gates, single-stage ota, the pfd's former output stage) gave -25.0 to
-61.3 ps at tt (see "cp: series hold gates made the pump lock 25-61 ps off"). The former
charge measure also misread the rework at fast (6.2 ps at code 0, 0.3 V, where a
three-segment run with 40 cycles a segment, 0 / 5 / 10 ps, gives a zero at +2.8 ps and
the present deck +2.4 ps); see "cp: the offset deck's charge integral misread the pump
by ~1 fC a cycle". With the pfd's former output stage on the reworked pump the deck gives
at most 1.75 ps at tt, 4.13 ps at slow and 5.47 ps at fast (see "pfd: the
transmission-gate output stage left 5.5 ps of static offset at fast").

### Replica loop stability

The replica loop is opened for AC by the command bench `loops` (benches/loops.py), which
signoff runs at tt, slow and fast. Its project row replica_margin needs a phase margin of
at least 45 deg at every point of the window. The loop is broken at the ota's inp pin by
Middlebrook's double injection: a series voltage source and a shunt current source at
that pin, each driven in its own .ac run from 10 Hz to 10 GHz (20 points a decade). The
loading on both sides of the break stays in place, so the ota's input gate still loads
the dump node. Breaking the loop at the ota's output pin instead gives the same margins
within 0.02 deg and the same crossovers within 0.02 % at tt (a design run of the same
deck with the break moved). The crossings are those of "Crossing corners".

The pump sits between the pfd's pulses, with up and dn low so that both currents flow
into the dump node, at code 0 with hold low and iref from the bias block. out is held at
0.3 V, vdd/2 and vdd - 0.3 V through 50 Ohm over the loop filter and the oscillator's
control input, as in the model bench's pump deck. Loop gain is read at 10 Hz.

| run | phase margin at 0.3 V / vdd/2 / vdd - 0.3 V (deg) | crossover (MHz) | loop gain (dB) |
|---|---|---|---|
| tt | 77.9 / 70.0 / 74.9 | 36.4 / 58.8 / 32.2 | 58.0 / 78.1 / 66.3 |
| slow | 82.6 / 73.6 / 77.8 | 16.9 / 25.0 / 14.9 | 49.4 / 70.9 / 57.2 |
| fast | 72.8 / 61.9 / 70.5 | 70.8 / 116.7 / 62.8 | 62.7 / 81.4 / 71.5 |
| ss_cold | 76.7 / 68.4 / 74.1 | 36.3 / 63.3 / 36.5 | 64.0 / 87.9 / 70.9 |
| ff_hot | 84.4 / 72.4 / 77.1 | 24.5 / 34.3 / 24.4 | 47.9 / 65.9 / 56.5 |
| ss_bcs | 85.3 / 70.9 / 79.8 | 18.5 / 28.7 / 17.1 | 41.4 / 66.8 / 50.6 |
| ff_wcs | 73.1 / 63.5 / 71.7 | 61.3 / 98.8 / 52.8 | 65.8 / 82.0 / 74.3 |

Every row is a design run of `.venv/bin/python benches/loops.py --local CORNER` made on
2026-12-23 on the schematic. `signoff sim signoff/coquel.toml loops --corner tt` on the
same day printed the tt row to the last digit. A run takes 1-3 s of wall time.

The smallest margin is 61.9 deg, at mid-rail at fast. The crossover is highest at
mid-rail, where both of the ota's input pairs are well on: their transconductances add to
409 uS at tt, against 278 uS at 0.3 V and 241 uS at vdd - 0.3 V (the bench's operating
points at tt). Cc puts the zero at ~5 MHz, below every crossover. The dump node stays
within 1.6 mV of out at every point at tt, so the ota is in regulation.

Note that at slow the crossover (14.9-25.0 MHz) lies within 3-30 MHz, just above the
PLL's bandwidth (9.24-12.66 MHz at slow: model bench, clean-clone CI run of
2026-12-23), and so it does at ss_bcs
(17.1-28.7 MHz) and partly at ff_hot (24.4-34.3 MHz). The margin holds there, but the
trim current follows a single-sided pulse on the PLL's own time scale.

## pfd (circuits/pfd.sp)

**Topology.** A tri-state detector on rising edges, built of static CMOS NAND gates. Each
side has a set gate and two NAND latches, and one reset path serves both sides:

- set = NAND(input, arm, clrb) falls on a rising input edge while the side is armed and
  no clear is on;
- the output latch q = NAND(set, qb), qb = NAND(q, clrb) holds the side set (q high: up
  or dn on);
- the arm latch arm = NAND(input, armb), armb = NAND(arm, set, rstb) is disarmed by the
  side's own set and re-armed when the input falls, so a served edge can set the side
  only once;
- pair = NAND(qu, qd) falls when both sides are set, clr = NAND(pair, rstb) rises, and its
  driver pulls clrb low, which clears both latches and holds both set gates off.

The reset path (pair, clr and the clrb driver) is the delay that removes the dead zone:
the clear reaches the latches ~170 ps after the second side sets at tt, so both outputs
are on for 276 ps at zero phase error, long enough for the pump's switches to turn fully
on. A separate delay line would only lengthen the reset and the blind time after it (see
"pfd: a delay line in the reset path doubled the reset").

A side whose input has fallen is armed again while its output is still on. An edge that
comes before the clear reaches the latches is absorbed by the side that is still set and
is lost, as in the ideal detector during its reset. An edge that comes later, while the
clear is on, leaves arm high, so its side sets as soon as clrb rises. A side is therefore
blind after a reset only until the clear reaches it, which is shorter than the reset
pulse at every corner (pfd_blind_ps below). rstb low holds clr high, so both latches stay
clear (up = dn = 0, upb = dnb = 1), and disarms a side whose input is high. After the
release each side waits for its next rising edge (DR-8).

Each output is driven from q through two stages: up through two inverters, upb through an
always-on transmission gate and an inverter of the same size as up's. The four outputs
therefore have like edges into the pump's like gate loads, and the two sides are built
alike, so ref -> up and fb -> dn match. Cell: 76 MOS, every node the output of a static
gate (no precharged node, no keeper).

| devices | W / L (um) | why |
|---|---|---|
| XMSP1-3, XMSN1-3 (set) | 2 / 0.13 pull-ups, 4 / 0.13 stack | input nearest the output; three in series still fall in one gate delay |
| XMQP1-2, XMQN1-2 (q) | 3 / 0.13 | qb's device next to q in the stack (see "pfd: the two latches cleared at times that followed the phase error") |
| XMRP1-2 (qb pull-ups), XMRN1-2 | 3 / 0.13, 2 / 0.13 | the clear enters the latch through XMRP2 |
| XMAP/XMAN, XMBP/XMBN (arm latch) | 1 / 0.13 | the set pulse ends well before the clear arrives |
| XMO1P/N, XMO2P/N (up, dn) | 3 / 1.5, 6 / 3 | ~20 um of the pump's driver gates on each output |
| XMTP/XMTN (always-on gate), XMO3P/N (upb, dnb) | 2.75 / 1.1, 6 / 3 | the gate's pMOS and nMOS balance the rising and falling skews of each pair |
| XMXP1-2, XMXN1-4 (pair) | 0.5 / 0.13, 0.75 / 0.13 | two stacks in opposite order, light on q (see "pfd: the pair NAND delayed the output of the side set second") |
| XMZP1-2, XMZN1-2 (clr), XMCP/XMCN (clrb) | 2 / 0.13, 6 / 3 | clrb drives ~20 um of gate in both sides |

**Figures** (tb_pfd: ref and fb from 50-Ohm pulse sources with 30 ps edges at 245 MHz,
each through a ref_buf; outputs into the real cp with its out held at vdd/2 and the loop
filter; fb late by dt, 15 points from -1 ns to +1 ns; widths in the fifth cycle at
vdd/2; delays from the source to the output at vdd/2; `scripts/tb.py tb_pfd --corner
CORNER`, 2026-12-23, schematic):

| corner | reset pulse (ps) | blind after a reset, ref / fb (ps) | net at dt = -10 / 0 / +10 ps | dead zone (ps) | max abs(net - dt), abs(dt) <= 200 ps (ps) | ref -> up / fb -> dn (ps) | up/upb, dn/dnb skew (ps) | power (uW) |
|---|---|---|---|---|---|---|---|---|
| tt | 276.1 | 209.1 / 209.1 | -7.0 / +3.2 / +13.5 | -0.71 | 4.57 | 296.0 / 296.1 | 1.4, -2.6 | 270 |
| slow | 385.6 | 291.9 / 291.9 | -6.0 / +4.3 / +14.5 | -0.58 | 5.69 | 412.6 / 412.7 | -0.05, -5.5 | 207 |
| fast | 204.3 | 151.3 / 151.3 | -7.7 / +2.5 / +12.8 | -0.91 | 4.24 | 218.2 / 218.2 | 0.6, -2.5 | 341 |

The blind time (pfd_blind_ps, and pfd_blind_fb_ps with the roles swapped) is the smallest
d for which a ref edge that comes d after an fb edge completing a pair (ref led by a
period less d) still sets up, found by stepping d by 50 ps and then halving the bracket
to 2 ps. It is 74-76 % of the reset pulse at every corner, so no edge that comes after
the reset has ended is lost. The dead zone is the offset of the net width's negative
branch against dt less that of the positive branch, at 10 and 20 ps either side: it reads
within 1 ps of zero, and the net width follows dt through zero at 10.2-10.3 ps per 10 ps,
with a fixed offset of 2.5-4.3 ps of the pfd alone.

DR-8 (tb_pfd, second run: rstb low over cycles 2-6 with ref and fb edges arriving, fb
0.3 ns late, released 0.5 ns after the ref edge of cycle 6 while ref is high): up and dn
stayed below 0.03 mV and upb, dnb within 0.3 mV of vdd from 0.5 ns after rstb fell to the
end of cycle 6, at tt, slow and fast; no pulse at release; the first up pulse after the
release (cycle 7) was 561 ps at tt (dt + reset), 664 ps at slow and 493 ps at fast.

**Phase slide** (`benches/pfd_slide.py --corner CORNER`, 2026-12-23, schematic: tb_pfd's
netlist with fb 1 % fast, then 1 % slow, for 460 ns each, over 1.08 and 1.10 cycles of
phase; each cycle's mean of up less dn against the ideal tri-state detector run on the
same edges, once seeing every edge and once losing those within its reset; lost edges
counted cycle by cycle from quiet instants, each cycle started from the detector's own
state, see coquel/pfd_slide.py):

| corner | worst deviation, fb fast / fb slow (% of a period) | lost edges, fb fast / fb slow | reset, as the slide reads it (ps) | wall (s) |
|---|---|---|---|---|
| tt | 8.07 / 7.83 | 0 / 0 | 257 / 256 | 174 |
| slow | 11.50 / 11.20 | 0 / 0 | 359 / 358 | 197 |
| fast | 6.21 / 6.06 | 0 / 0 | 190 / 189 | 177 |

The worst deviations come from the few cycles in which the edge after a pair arrives
between the blind time and the end of the reset: the side sets when the clear ends, a
few hundred ps after the edge, so that cycle's mean output falls short of the ideal's by
that time. Cycles whose edge comes within the blind time match the ideal that loses it.
On the dynamic cell the same bench counted one lost edge in each slide at tt (design run
before the cell was replaced, 2026-12-23, worst deviation ~100 % of a period; see "pfd:
the dynamic cell lost a reference edge half a nanosecond after a reset").

## ref_buf (circuits/ref_buf.sp)

Two inverters: 1 / 2 um (nMOS / pMOS) first, 2 / 4 um second. The first is a light load
on the 50-Ohm source; the second drives the pfd's ref input, the logic divider's clock
and ~8 fF of wire with edges like the divider's on the fb side.

**Figures** (tb_ref_buf: 50-Ohm source, 30 ps edges, 245 MHz; loads: the real pfd's ref
input, a stand-in of the div4_tspc clock input (two 1 um nMOS and one 2 um pMOS gate),
8 fF of wire; schematic):

| corner | delay rise / fall (ps) | out rise / fall, 20-80 % (ps) | duty (%) | power (uW) |
|---|---|---|---|---|
| tt | 76.7 / 78.2 | 41.8 / 37.3 | 50.03 | 17.5 |
| slow | 106.3 / 106.6 | 57.6 / 52.7 | 50.01 | 15.4 |
| fast | 58.1 / 58.3 | 31.3 / 28.9 | 50.00 | 19.7 |

These are with the static pfd (`scripts/tb.py tb_ref_buf --corner CORNER`, 2026-12-23),
whose ref input is 8 um of gate (the set gate's 4 / 2 um and the arm latch's 1 / 1 um);
with the dynamic cell's 5 um it read 73.4 / 77.6 ps of delay and 39.0 / 35.4 ps edges at
tt. The buffer's delay is a fixed shift of the reference; what matters to the loop is
that the pfd's two inputs see like edges and like loads (tb_pfd and tb_cp_offset drive
both through a ref_buf). The crossings were not rerun with this load.

## Reference spur

The spur bench (`benches/spur.py`) holds the pfd, pump and filter at
the loop's lock point and reads the ripple that the control voltage carries at the
reference frequency. The sideband is the narrowband FM one,
20 log10(Kvco A1 / (2 fref)), with A1 the amplitude of that component of vctrl.

The lock point is that of the steepest band. A short oscillator run (bias block, vco_core,
vco_bank, coil, the first /2 and out_buf as loads) steps the control from mid-rail + 0.33 V
to mid-rail - 0.33 V in three steps, and each band's curve comes from its whole tank
cycles, as in the model bench's tuning part. The band search of the logic runs on these
curves for 8.0 GHz (a 250 MHz reference), with either rounding of each count, and runs
a band only when it needs its count. Kvco rises towards code 0 (vco page), so the
bands kept for the top of the range and the next code of each are the steep ones. Each is
evaluated at every target in 7.68-8.0 GHz that it can be kept for (within half a band
step and one count of its mid-rail frequency), at the control voltage that makes that
target, and the largest Kvco sets the band, the target and the lock voltage. The bench
fails when the peak Kvco near mid-rail rises by more than 3 % from one band run to the
next higher code, because the bands it did not run would then need a run too. The bank
is taken from the netlist, so the drawn and extracted bank replaces the schematic's
without a change to the bench.

The pfd and pump are then run at that code and vctrl with ref and fb from 50 Ohm sources
with 30 ps edges through two ref_buf cells. pfd_lock (the model bench's deck, vctrl held
through 10 kOhm) gives fb's phase for zero net charge. The ripple run starts the filter's
nodes and the varactor-gate stand-in at the lock voltage (.ic) and leaves the filter
free, with fb at that phase. Driven by a current, the filter has an integrator and one
pole, with tau = R C1 C2 / (C1 + C2) (7.2 ns at tt), so the ripple settles with tau and
not with R C1. R, C1 and C2 are read at the corner from an .ac run of the lpf cell, and
the run settles for 4 tau before it reads 4 reference periods. Because every filter node
starts at the lock voltage and fb at the zero-charge phase, only the ripple's shape on C2
settles, and after 4 tau less than 2 % of the first period's disturbance is left. The
ripple run keeps a 5 ps largest step everywhere (see the spur notes). pfd_lock runs parts
of 8 and 6 cycles here, which put the zero-charge phase within 0.1 ps of the model
bench's 10 and 8. The bench prints the ripple of each half of the read window, and fails when the
two differ by more than 10 %. Any drift left by the phase is removed as the line
through the means of the periods. The readout's error from it is printed as
drift_ripple_bound_uv (the fref part of the staircase that the drift could be, at most),
which is 2-6 % of the ripple on the pump as built.

| figure | tt | slow | fast |
|---|---|---|---|
| band, lock target (GHz), vctrl (V) | 3, 8.000, 0.591 | 1, 7.928, 0.548 | 6, 8.000, 0.622 |
| Kvco at the lock point (MHz/V) | 410.0 | 467.5 | 370.0 |
| filter R (kOhm), C1 (pF), C2 (pF), tau (ns) | 9.99, 22.01, 0.748, 7.23 | 11.20, 24.21, 0.822, 8.91 | 8.91, 19.81, 0.675, 5.81 |
| fb after ref at zero net charge (ps) | 1.78 | -0.37 | -0.13 |
| ripple at fref, A1 (uV) | 415.9 | 280.4 | 178.6 |
| ripple move between the window's halves (%) | 0.39 | 0.28 | 0.06 |
| ref_spur_dbc (at most -42) | -69.34 | -71.55 | -77.58 |
| ref_spur_dbc with 6 tau and 8 cycles read | -69.21 | -71.52 | -77.53 |
| bench_wall_s (two runs at once on a shared host) | 77 | 93 | 62 |
| bench_wall_s with 6 tau and 8 cycles read | 118 | 131 | 117 |

The figures are from the extracted bank with the schematic of every other block, made by
`benches/spur.py --local CORNER` (design runs, two at once). The previous bench's figures
are from the same command before the ripple run and pfd_lock were shortened.
`signoff sim signoff/coquel.toml spur --corner tt --samples 0 -j 1` printed the same
figures at tt in 62 s. The margin to -42 dBc is 27-36 dB. The table is the pump at Icp0 = 6 I_R. At
Icp0 = 5 I_R the same command reads -69.62 / -71.30 / -77.51 dBc at tt / slow / fast,
with 402.9 / 288.7 / 180.1 uV of ripple and fb 2.35 / 0.46 / -0.32 ps after ref at zero
net charge, at the same bands and lock points (design runs, 56-74 s each). At tt the oscillator's
staircases take 20-23 s (bands 8, 4, 2 and 3), the filter and pfd_lock 10-16 s and the
ripple run 31-37 s. With the static pfd the same command at tt (2026-12-23) reads
-78.08 dBc, with 152.7 uV of ripple and fb -0.20 ps after ref at zero net charge (band 3
at 0.609 V, Kvco 408.6 MHz/V, 41 s); slow and fast were not rerun, and the mismatch
samples below are with the dynamic pfd.

Under mismatch at tt with the extracted bank and the shortened runs (`signoff sim
signoff/coquel.toml spur --corner tt --samples 2 -j 2`, the first two of the row's fixed
seeds) the two samples read -67.88 and -65.91 dBc, with 501-603 uV of ripple, Kvco
403-420 MHz/V and the zero-charge phase 3.8-5.7 ps, in 62-66 s a run. Both kept band 3.
The same two samples with 6 tau, 8 cycles read and the longer pfd_lock (the bench's
functions under the samples' headers, design runs) read -67.74 and -65.77 dBc with the
zero-charge phase 3.9 and 5.9 ps, so the shortened runs read 0.14-0.15 dB less spur, as
at tt without mismatch. The ten-sample row has not been run on the extracted bank.

On the schematic bank and the earlier bench (`signoff sim signoff/coquel.toml spur
--corner tt --samples 4 -j 2`, the first four seeds) the four samples read -66.48, -63.77,
-68.73 and -66.49 dBc, with 450-774 uV of ripple, Kvco 401-418 MHz/V and the zero-charge
phase 0.2-7.5 ps. Every sample kept band 5. The first nine of the ten seeds, run once on an
earlier version of the bench (20 ps steps in the ripple run, so ~10-30 % less ripple),
read -64.2 to -71.7 dBc. The whole ten-sample row has not been run on this version.

The ripple depends on the lock voltage more than on the band. At fast, band 8 at 0.53 V
read 447 uV against 139 uV for band 9 at 0.68 V (both design runs with 20 ps steps, which
read low), and on the schematic tt, whose lock point lay 96 mV below mid-rail, read the
most ripple of the three corners. A leak at out that grows with |vctrl - vmid| (the hold gate to vmid) would do
this, but it was not traced. The bench reads the ripple only at the steepest band's lock
point, as the specification asks, so a lock point near the window's ends is not covered.

A pump slip was tried as a planted fault on a patched copy: the up switch to out (XMPO)
written 220 um wide instead of 22 um. The lock point moves to fb 244.5 ps after ref at tt, and
the bench reads 22.79 mV of ripple and -34.61 dBc. At slow it reads 25.34 mV and
-31.89 dBc (fb 271.5 ps late), at fast 19.63 mV and -36.88 dBc (fb 187.0 ps late). All
three are `signoff sim signoff/coquel.toml spur --corner CORNER --samples 0` on a patched
copy of the project (schematic). The zero-charge phase then needs three to five runs of
pfd_lock, so a faulty run took 158-201 s against 105-113 s. Three such reruns cost more
than CI's bench time allows, so the circuit fault in CI is the bank's (bit 3's cmim at
the wrong size, caught by the bank row in a second), and the pump slip is not a fault
entry.

The spur bench is in CI's configuration (signoff/coquel.toml) since CI's budget became
180 bench-minutes: in the clean-clone CI run of 2026-12-23 on commit 34e85a3 (extracted
bank, filter with C1 28.6 pF) it read -78.08 / -71.55 / -73.12 dBc at tt / slow / fast
and -64.59 to -76.77 dBc over the ten mismatch samples at tt, 12.2 bench-minutes for its
thirteen runs. On sample 9 the search for zero net charge steps past a dip of the pfd and
pump's charge near zero (design note "the pfd and pump's charge dips near zero on one
mismatch sample"). `make spur CORNER=tt` runs it alone.

## What was run, and what was not

With the static pfd, on 2026-12-23 (schematic, at most two ngspice at a time, one thread
each): tb_pfd, tb_cp_offset, tb_ref_buf and `benches/pfd_slide.py` at tt, slow and fast;
the spur bench and the loop bench at tt (`benches/spur.py --local tt`: -78.08 dBc, see
"Reference spur"; `benches/model.py --loop --local tt`, extracted bank: settle_cycles 11,
err_final_ps -5.31, model_error_pct 12.99, power_mw 27.92, 484 s). Wall time of one run, two at
once on a shared host: tb_pfd 144-167 s (55-57 s with the dynamic cell and without the
blind-time search), tb_cp_offset 462-502 s, pfd_slide 174-197 s. Design decks, not kept: the pfd with one edge pair and with fb late by -30 to
+30 ps (internal nodes at tt, slow and fast), the slide's data read again after its start
was mended, and the blind-time search with its readings printed (both roles, tt). Not
run with the static pfd: tb_cp, tb_ota and tb_bias (their cells are unchanged and their
decks do not hold the pfd), tb_divchain (fb's load; tb_div8_tspc was run, see "Open
points"), the swap deck, the crossings, mismatch, and the spur and loop benches at slow
and fast.

The rest of this section is the pump's rework with the dynamic pfd.

Run (schematic, scripts/tb.py, at most two ngspice at a time, one thread each) on the
cells as they stand: tb_cp_offset, tb_cp, tb_pfd, tb_ota, tb_ref_buf and tb_bias (the
bias block with this ota) at tt, slow and fast; benches/behav/tb_loop_swap1.sp at tt.
Design runs, not kept as decks: copies of tb_cp_offset with the pfd's former output stage
(tt, slow, fast) and with the single-stage ota (slow, fast); one point of tb_cp_offset
(code 0, 0.3 V, fast) with its waveforms written out, and a three-segment version of it.
Wall time of one run on one core: tb_cp_offset 334-343 s, tb_cp 83-84 s, tb_pfd 55-57 s,
tb_loop_swap1 194 s, tb_bias ~6 s, tb_ref_buf ~1.5 s, tb_ota < 1 s.

Loop swap 1 (benches/behav/tb_loop_swap1.sp, tt; ref_buf, pfd, cp, lpf, bias and the tap
divider on transistors, oscillator and /32 behavioural, code 8, started 100 ps late at
vctrl 0.707 V; time errors at the pfd's inputs): within 20 ps from cycle 8
(settle_cycles = 8 of 62), -5.1 ps at the last cycle (mean of the last ten -5.5 ps,
still moving towards zero by ~0.15 ps a cycle); up and dn pulses in lock 250 and 252 ps.
On the cells before this rework the same deck settled to -48 ps and never within the
20 ps line.

Crossings (ss_cold, ff_hot_lowv) run on this version: tb_cp, tb_pfd, tb_cp_offset
(wall time 88-89, 63-67 and 337-355 s).

The loops bench (benches/loops.py --local CORNER) ran at tt, slow, fast and the four
crossings of "Crossing corners" on 2026-12-23, and once under signoff at tt.

The whole transistor loop with this pump (loop bench in CI's sign-off run, schematic, with
div8_tspc's fb edge matched to ref's): settles in 10 / 9 / 12 cycles to +7.6 / +4.0 / +6.9 ps
(tt / slow / fast, mean of the last 10 of 61 cycles, still falling by ~0.1 ps a cycle on
the slow tail of the filter's zero). That tail decays with R C1 = 10 kOhm x 22 pF =
220 ns (54 cycles; 286 ns with the present 28.6 pF); a least-squares fit of a constant plus that one exponential to cycles
30-60 (the loop bench's err_end_est_ps, coquel.measure.tail_end, applied to that run's
waveforms) puts the error's end value at +1.9 / +1.8 / -0.2 ps: an extrapolation from the
same run, not a longer run, within what tb_cp_offset reads at the nearest codes.

Not run on this version: the crossings of tb_ota, tb_ref_buf and tb_bias, and the
passives-against-transistors crossing of every deck; the replica loop's AC loop gain
at codes other than 0 and during a pulse; mismatch (Monte Carlo)
on the pump's up/dn match, the ota's offset and the static offset in lock; the
div4_tspc's real clock input on ref_buf (stand-in above); noise. The varactor load on
vctrl in tb_cp is a stand-in (a pMOS gate, 10 um x 1 um).

## Open points

- The replica loop's crossover lies at 14.9-25.0 MHz at slow, 17.1-28.7 MHz at ss_bcs
  and 24.4-34.3 MHz at ff_hot (loops bench design runs, 2026-12-23), just above the
  PLL's bandwidth, with at least 70.9 deg of margin there. The model takes the pump's
  settled up and dn currents, so the trim's response to single-sided pulses in
  acquisition is seen only by the transistor loop. A slower replica loop would move the
  pump's single-sided charge and the closed loop at every corner; not tried.
- The static offset in lock is at most 3.14 ps at tt, 4.08 ps at slow and 3.47 ps at fast
  with the static pfd (tb_cp_offset). Every point but one leans fb-early, most at
  vctrl = vdd - 0.3 V (-2.8 to -4.1 ps); with the dynamic pfd the points at 0.3 V sat
  +1.2 and +3.3 ps the other way at tt and fast. At Icp0 = 6 I_R it was
  4.61 ps at ff_hot_lowv but 5.53 ps at ss_cold, where every point leaned negative (-3.4
  to -5.5 ps); the crossings have not been rerun at 5 I_R or with the static pfd. The
  switch widths (XMPO/XMPX against XMNO/XMND) move all points together; with the static
  pfd every corner leans the same way, so a centring step would now help all three. Not
  tried. Mismatch will add to it, not measured.
- The pump's Icp at vdd/2 was 367-373 uA over tt, slow and fast for a fixed I_R, and
  341 uA (ss_cold) to 389 uA (ff_hot_lowv) at the crossings, at Icp0 = 6 I_R (tb_cp).
  At Icp0 = 5 I_R it is 311.2-314.7 uA over tt, slow and fast (tb_cp); the crossings
  have not been run.
- The dn-side trim responds to single-sided pulses through the loop's proportional path
  (11.1 % more Idn at tt and 22.8 % at fast, averaged over 0.4-1.2 ns of a dn-only
  pulse); in lock the pulses overlap and this does not act, in acquisition it adds gain
  to dn pulses only, growing with their length. A slower replica loop (larger Cc and Cd)
  would shrink it; not measured in a loop.
- The static pfd's reset pulse is 276 ps at tt and 386 ps at slow (the dynamic cell's
  250 and 348 ps): a little more time with both currents on in lock. Its blind time after
  a reset (209 ps at tt) is shorter than the reset pulse, against ~0.5 ns for the dynamic
  cell. The phase-domain model does not yet carry the detector's reset and blind time.
- An edge that comes during the clear sets its side only when the clear ends, a few
  hundred ps late (up to 11.5 % of a period in one cycle at slow, pfd_slide). Such edges
  come once a cycle slip, in acquisition only.
- cp + pfd + ota went from 94 to 114 MOS with the ota's rework and to 152 with the static
  pfd (38 more devices in the whole transistor loop). The swap deck was not rerun.
- The static pfd's inputs are 8 um of gate each, against the dynamic cell's 5 um. With
  that load on fb, tb_div8_tspc reads an output delay of 315.0 / 435.4 / 236.4 ps at tt
  / slow / fast (`scripts/tb.py tb_div8_tspc --corner CORNER`, 2026-12-23), 2.5-5 ps
  more than the 311 / 430 / 234 ps of the dividers page, and ref_buf's rising delay grew
  by 2.3-4.7 ps at the same time, so ref and fb stay matched within ~1 ps. tb_divchain
  was not rerun.
