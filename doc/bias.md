# Bias, loop filter, window comparators and output buffer

Design page for four leaves of Coquel: `bias`, `lpf`, `vwin` and `out_buf`. Their ports
and targets are those of the interface contract (Coquel analog blocks: interfaces and
design targets); the plan behind them is the architecture document's "Blocks and ports"
and "Budgets", and the design review's DR-3 (R-tracking currents).

Every figure below comes from the schematic (sg13_lv devices with junction areas, rppd,
cap_cmim, estimated wire loads), simulated in ngspice by the deck and corner named beside
it, run through `scripts/tb.py`. Corners: tt (tt, 1.2 V, 27 C), slow (ss, 1.14 V, 125 C,
res/cap wcs), fast (ff, 1.26 V, -40 C, res/cap bcs); crossings ss_cold (ss, 1.14 V,
-40 C, res/cap wcs), ff_hot_lowv (ff, 1.14 V, 125 C, res/cap bcs), tt_rc_wcs and
tt_rc_bcs (tt devices, 1.2 V, 27 C, res and cap at wcs or bcs).

## bias

**Topology.** `vmid` = vdd/2 from two matched rppd (~20 kOhm each, 30 uA, 10 kOhm
Thevenin), not switched: it stays at vdd/2 while `en` is low, for standby's hold of
vctrl. A beta multiplier (nMOS 1:4 at L = 2 um, Rs ~10 kOhm rppd, pMOS 1:1) with a
start-up biases the ota (the project's one amplifier) at ~25 uA. The ota
holds node x at vmid through a pMOS reference leg XMR into R_b, an rppd of the loop
filter resistor's width and unit (2 um wide, 77.02 um long, 10 kOhm), so
I_R = vmid / R_b = vdd / (2 R_b). Six pMOS legs matched to XMR (32 um / 1.5 um, four
fingers) share its gate and source I_R into each user's diode-connected nMOS: `iref`
(cp), `ib_vco`, `ib_div1`, `ib_div2`, `ib_c2c`, `ib_buf`.

**Sizes and why.**

| device | size | why |
|---|---|---|
| XMR, XMO1-6 | pMOS 32 um / 1.5 um, ng 4 | Vsd(sat) ~0.15 V at 60 uA, so the legs stay in saturation up to vdd - 0.3 V at 1.14 V; L = 1.5 um keeps the leg current within +1/-3 % of I_R over 0.35 V to vdd - 0.3 V (L = 1 um lost 3.5 %: see the notes); WL = 48 um2 for matching. XMR works at a drain of vdd/2, the middle of the outputs' window. |
| XRB | rppd 2 um x 77.02 um | 10 kOhm, the same width and sheet as the loop-filter R, so Icp * R (Icp a multiple of I_R) follows only the supply. |
| XCC | cap_cmim 25 um x 25 um (0.94 pF), vg to vdd | with the legs' gates, the dominant pole of the V-to-I loop; holds Vsg against supply steps. |
| XRM1, XRM2 | rppd 0.5 um x 38.8 um | matched halves: vmid = vdd/2 by ratio at every corner. |
| XMN1 / XMN2, XRS | nMOS 2 um / 2 um and 4x, rppd 0.5 x 20 um | beta multiplier at ~12 uA a branch; its temperature and process spread reach only the ota's bias, never I_R. |
| XMP3 | pMOS 8 um / 2 um | 2x the branch: ~25 uA into the ota's bias diode, under half its rated I_R: the loop needs little speed, and it saves ~0.1 mW. |
| XMSA-XMSD, XMS | NOR of vn and enb; weak 0.15 um / 4 um pull-up | while en is high and vn is low, su pulls the pMOS gate down; once the core runs, XMSC (like XMN1) holds su at vss. |
| XMOP, XMON, XMOG | switches | en low: the beta multiplier's gates to their off rails and the legs' gate to vdd: every current stops. |

**Measured** (deck `tb_bias`, schematic). I_R is XMR's current at the operating point;
the start-up time runs from en crossing vdd/2 to the last moment `iref` is more than
1 % from its final value; compliance is each output's current at 0.35 V and at
vdd - 0.3 V against I_R, worst over the six legs.

| run | I_R (uA) | I_R / 60 uA | vmid - vdd/2 (mV) | x - vmid (mV) | start-up (ns) | overshoot (%) | compliance min / max (%) | off current (nA) | own power (uW) |
|---|---|---|---|---|---|---|---|---|---|
| tb_bias tt, ota with complementary folded cascode | 60.17 | 1.003 | -0.0006 | 0.94 | 83.9 | 0.001 | -2.84 / +1.04 | 4.8 | 254 |
| tb_bias slow, same | 50.94 | 0.849 | -0.0005 | 0.82 | 98.7 | 0.001 | -2.83 / +0.88 | 5.6 | 240 |
| tb_bias fast, same | 70.85 | 1.181 | -0.0006 | 1.20 | 69.6 | 0.004 | -3.09 / +1.18 | 4.1 | 281 |
| tb_bias tt | 60.22 | 1.004 | -0.0005 | 1.48 | 64.9 | 3.8 | -2.84 / +1.04 | 5.2 | 216 |
| tb_bias slow | 50.91 | 0.848 | -0.0005 | 0.41 | 80.1 | 3.4 | -2.83 / +0.88 | 15.0 | 200 |
| tb_bias fast | 71.13 | 1.185 | -0.0006 | 3.68 | 48.8 | 3.7 | -3.08 / +1.20 | 4.2 | 242 |
| tb_bias ss_cold | 52.33 | 0.872 | -0.0005 | -0.59 | 106.3 | 3.3 | -2.66 / +1.12 | 4.1 | 151 |
| tb_bias ff_hot_lowv | 62.53 | 1.042 | -0.0004 | 3.60 | 52.1 | 3.4 | -3.12 / +0.90 | 228 | 265 |
| tb_bias tt_rc_wcs | 54.81 | 0.913 | | | 69.1 | | -2.75 / +1.05 | | |
| tb_bias tt_rc_bcs | 66.83 | 1.114 | | | 60.7 | | -2.97 / +1.03 | | |

The first three rows are the present design, whose ota (shared with the pump) is the
folded cascode with a complementary input pair of the pump's design page; the others
were run with the first ota (a single-stage complementary pair) and are kept as their
record, not rerun. The new ota's loop settles without overshoot, ~15-20 ns slower. Its
AC loop gain and phase margin are in "V-to-I loop stability" below.

The loads are copies of the users' input diodes (the pump's 15 um / 0.5 um on `iref`,
out_buf's 4 um / 0.5 um on `ib_buf`) or, for users not yet drawn, the ota's. The pump's
wide diode holds `iref` at 0.367 V (tt), 0.355 V (slow), 0.361 V (fast), 0.436 V
(ss_cold) and 0.278 V (ff_hot_lowv), where the leg gives 1.1 % above I_R: below the
window's 0.35 V floor the pMOS leg only gains headroom.
"Own power" is the block's supply less the six output currents; with them the supply
is 544 uA at tt (tb_bias tt). The off current is `iref` 250-300 ns after en falls; vmid then
stays within 2 uV of vdd/2 in every run.

**Spread and tracking.** Over tt, slow and fast I_R spans 50.9-71.1 uA (-15.4 % / +18.1 %
of tt), all of it the supply and the rppd sheet: with R from `tb_lpf` at the same
corner, I_R * R / (vdd/2) is 1.0025 (tt), 1.0008 (slow), 1.0058 (fast); the residue is
the ota's error at x (column x - vmid). So Icp * R_lpf moves with the supply only
(+-5 %), as the loop budget asks.

**Start-up on a supply ramp** (vdd 0 to full in 1 us with en tied high; a run during
sizing, outside the committed decks): iref reaches 50 uA (98 % of I_R at slow) 0.71-0.98 us
into the ramp at tt, slow, fast, ss_cold and ff_hot_lowv.

### V-to-I loop stability

The V-to-I loop (x through the ota to vg, then through XMR back to x) is opened for AC by
the command bench `loops` (benches/loops.py), which signoff runs at tt, slow and fast.
Its project row bias_margin needs a phase margin of at least 45 deg. The loop is broken
at the ota's inp pin by Middlebrook's double injection (a series voltage source and a
shunt current source at that pin, one .ac run each), so the loading on both sides stays
in place. The bench runs in the same deck as the pump's replica loop, with `iref` into
the pump itself at vctrl = vdd/2 and each other leg into its user's own input diode,
copied from the user's subcircuit. Loop gain is read at 10 Hz.

| run | phase margin (deg) | crossover (MHz) | loop gain (dB) |
|---|---|---|---|
| tt | 71.6 | 37.1 | 60.2 |
| slow | 74.1 | 27.3 | 57.1 |
| fast | 69.1 | 47.6 | 62.6 |
| ss_cold | 72.7 | 31.8 | 60.1 |
| ff_hot | 72.6 | 34.1 | 56.4 |
| ss_bcs | 75.3 | 28.1 | 56.1 |
| ff_wcs | 68.9 | 41.7 | 63.3 |

Every row is a design run of `.venv/bin/python benches/loops.py --local CORNER` made on
2026-12-23 on the schematic (crossings as in "Crossing corners").
`signoff sim signoff/coquel.toml loops --corner tt` on the same day printed the tt row to
the last digit. XCC with the legs' gates sets the dominant pole, and the margin is at
least 68.9 deg everywhere.

## lpf

**Topology.** R (rppd 2 um x 77.02 um, 10 kOhm) from vctrl to z; C1 = four cap_cmim
68.98 um squares (7.15 pF each; the kit's MIM.g rule caps one device at 5625 um2) from z
to vss; C2 = one cap_cmim 22.15 um square (0.74 pF) from vctrl to vss; bottom
plates on vss. The three sizes are the subcircuit's parameters (`r_len`, `c1_side`,
`c2_side`) so that they can be retuned from the measured oscillator gain; R stays 2 um
wide, the width of R_b, so that the two track. vctrl also feeds the oscillator's control
input (XRG, ~2 kOhm, into ~0.4 pF of varactor gates), which adds ~0.4 pF across C2 at the
loop's frequencies; C1 was raised from 22 pF to 28.6 pF for the damping that this took
(design note "the filter re-sized once the oscillator's control input joined the model").

**Measured** (deck `tb_lpf`, schematic: AC impedance through 1 kOhm; C2 from the
admittance at 5 GHz, then R and C1 from 1/(Y - jwC2) at 3 MHz; C1 + C2 from 1 kHz). C2
includes the resistor's own capacitance at vctrl (~9 fF).

| run | R (kOhm) | C1 (pF) | C2 (pF) | C1 + C2 (pF) | zero (MHz) | pole (MHz) | phase lead peak (deg) at (MHz) |
|---|---|---|---|---|---|---|---|
| tb_lpf tt | 9.988 | 28.60 | 0.748 | 29.35 | 0.557 | 21.8 | 71.9 at 3.47 |
| tb_lpf slow | 11.20 | 31.47 | 0.822 | 32.29 | 0.451 | 17.7 | 71.9 at 2.88 |
| tb_lpf fast | 8.909 | 25.74 | 0.675 | 26.42 | 0.694 | 27.2 | 71.8 at 4.37 |

(`scripts/tb.py tb_lpf --corner CORNER`, design runs of 2026-12-23 with C1 at 28.6 pF. The
phase lead is 90 deg plus the printed impedance phase, -18.1 deg at tt. The filter alone:
with the gates' ~0.4 pF the pole sits near 14 MHz at tt.)

## vwin

**Topology.** A ladder of four equal rppd (0.5 um x 97 um, ~50 kOhm each, ~6 uA) gives
taps at vdd/4 (0.3 V at 1.2 V) and 3vdd/4 (vdd - 0.3 V at 1.2 V); a tap set by ratio
moves only with the supply, +-15 mV over 1.14-1.26 V. The low comparator has a pMOS pair
(2 um / 1 um; its input common mode is ~0.3 V), an nMOS mirror load and an rppd tail
(0.5 um x 194 um, ~100 kOhm, ~4 uA); the high comparator mirrors it with an nMOS pair and
a pMOS mirror. Neither needs a bias pin. Each drives a skewed inverter (a weak pMOS for the
low one, whose internal node only reaches ~0.75 V; a weak nMOS for the high one, whose
node only falls to ~0.45 V) to CMOS levels. Inward hysteresis: a switched 0.05x mirror
leg on the low side (vlo releases ~8 mV above its threshold) and a switched 0.1x pair leg
on the high side (vhi releases ~5 mV below). vctrl sees two gates only.

During sizing, a hysteresis switch gated by the high comparator's internal node barely
engaged (that node only falls to ~0.45 V): 3 mV of hysteresis, all of it the ramp's
delay. The switch is now an nMOS gated by vhi itself, in series with a leg on the pair's
tail. A 0.3x low-side leg gave 29 mV; 0.05x gives 8-13 mV.

**Measured** (deck `tb_vwin`, schematic: vctrl ramped 0.1 V to vdd - 0.1 V over 24 us
and back through 1 kOhm; outputs loaded by a flip-flop D-input stand-in and 10 fF). The
threshold error is the switching point on the way into the rail region (vlo rising as
vctrl falls, vhi rising as vctrl rises) against 0.3 V and vdd - 0.3 V; the ramp adds
~1 mV of delay to each.

| run | vlo threshold error (mV) | vlo hysteresis (mV) | vhi threshold error (mV) | vhi hysteresis (mV) | power (uW) |
|---|---|---|---|---|---|
| tb_vwin tt | +5.2 | 9.6 | -1.3 | 5.6 | 18.5 |
| tb_vwin slow | -10.7 | 8.4 | +10.5 | 5.0 | 14.5 |
| tb_vwin fast | +21.4 | 12.5 | -14.5 | 6.9 | 23.9 |
| tb_vwin ss_cold | -11.3 | 6.7 | +15.4 | 3.2 | 14.1 |
| tb_vwin ff_hot_lowv | -9.6 | 13.0 | +8.0 | 9.3 | 19.2 |

All within +-30 mV; most of it is the ladder's ratio (+-15 mV over the supply range).
The outputs sit within 0.02 vdd of their rails away from the thresholds in every run.

## out_buf

**Topology.** Three nMOS CML stages with rppd loads to vdd, DC-coupled, tails mirrored
from I_R (`ibias` sinks it into a 4 um / 0.5 um diode; each tail is a count of that unit).
The input stage sits straight on the tank: the tank's DC is vdd, which leaves its tail
~0.3 V of headroom, and its 3.5 um pair puts ~9 fF on each tank side. An AC-coupled
input at a lower bias starved the tails (see the notes). Stage sizes taper 3.5 -> 20 ->
48 um. `en` low pulls `ibias` to vss through XMPD, so every tail stops and both outputs
rest at vdd.

| stage | pair | tail (units, current at tt) | load | why |
|---|---|---|---|---|
| input | 3.5 um / 0.13 um | 18, ~1.0 mA | 450 Ohm (rppd 3 x 5.07 um) | the tank's only load; 0.3 mA/um when steered |
| second | 20 um / 0.13 um, ng 4 | 55, ~2.9 mA | 193 Ohm (rppd 8 x 5.8 um) | gain at 8 GHz into the driver's 48 um gates (pole ~9 GHz) |
| driver | 48 um / 0.13 um, ng 12 | 110, ~5.7 mA | 83 Ohm (rppd 16 x 5 um) | 0.48 V (DC) a side; pole ~7 GHz with 200 fF, the drains and the wire estimate |

**Swing target.** At least 0.45 V peak-to-peak differential at every corner and crossing
at 8.0 GHz from the tank's smallest swing (0.35 V peak a side): that is 1.5x the 0.3 V
floor. The floor has to cover the pad and package loss and the receiver's sensitivity.
The rest of the margin covers the mismatch these runs do not model. Getting more at slow
would cost roughly 1 mW of supply for each further 0.05-0.07 V (from the sizing runs).

**Measured** (deck `tb_out_buf`, schematic: a differential sine at DC = vdd, 0.35 V peak a
side, through 50 Ohm a side; 200 fF of cap_cmim a side; ibias from the real bias block).
Swing is peak-to-peak of outp - outn over 2-4 ns. Delay runs from the input's differential
zero crossing to the output's. Duty is that of outp - outn, and of outp about its
mid-level. Power is the buffer's own supply. Cin is the small-signal input capacitance of
one tank side at 7.84 GHz, under differential drive.

| run | swing 7.84 GHz (V pp diff) | swing 8.0 GHz (V pp diff) | delay 8.0 GHz (ps) | duty diff / outp (%) | power (mW) | Cin (fF) |
|---|---|---|---|---|---|---|
| tb_out_buf tt | 0.752 | 0.738 | 44.6 | 50.0 / 51.6 | 11.88 | 9.26 |
| tb_out_buf slow | 0.469 | 0.458 | 49.1 | 50.0 / 50.7 | 8.93 | 8.75 |
| tb_out_buf fast | 0.973 | 0.961 | 41.0 | 50.0 / 52.1 | 15.32 | 9.75 |
| tb_out_buf ss_cold | 0.640 | 0.627 | 47.9 | 50.0 / 51.6 | 9.06 | 9.11 |
| tb_out_buf ff_hot_lowv | 0.601 | 0.590 | 42.4 | 50.0 / 51.2 | 11.84 | 9.23 |
| tb_out_buf tt_rc_wcs | | 0.693 | 47.5 | | 10.94 | 9.21 |
| tb_out_buf tt_rc_bcs | | 0.774 | 41.5 | | 12.99 | 9.31 |

With en low the buffer's supply current is 0.46 uA (tt), 5.5 uA (slow) and 62 uA
(ff_hot_lowv: subthreshold leakage of the 732 um of tail width at 125 C). The
differential duty is 50 % by symmetry: these runs have no mismatch. With the tank at
0.45 V peak a side, 8.0 GHz gives 0.784 (tt), 0.506 (slow) and 1.003 (fast) V pp
differential (the same deck with its amplitude parameter at 0.45, a run outside the
committed corners).

## What was run and what was not

Run: every deck above at tt, slow and fast. `tb_bias` and `tb_out_buf` also ran at the two
crossings and at the passives-against-transistors pair, and `tb_vwin` at the two
crossings. Each deck takes 0.3-11 s of wall time on one core (`tb_lpf` 0.3-0.5 s,
`tb_out_buf` 2.4-4.2 s, `tb_vwin` 6.3-11 s, `tb_bias` 7.3-11 s).

The loops bench ran at tt, slow, fast and the four crossings, and once under signoff at
tt.

Not run: mismatch (no run here samples the kit's mismatch libraries, so the ota's offset,
the legs' matching and the buffer's duty error are not yet measured); extracted layout;
the real users' bias inputs on `tb_bias` (copied diodes for the pump and out_buf, the
ota's for the rest); the closed loop.
