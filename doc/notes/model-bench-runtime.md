# model bench: 4.5-6 minutes a corner, and a planted fault reruns it three times

**Run.** `benches/model.py --local CORNER` at tt, slow and fast on the extracted bank
(design runs). The log gives each part's wall time and the user CPU of its ngspice runs.
Single decks were also timed alone from the bench's run folders (`ngspice -b`, user CPU).
Other work loaded the machine throughout, so the same deck's wall time spread by up to
50 % between runs. For the figures below the bench before and after the changes ran side
by side, one corner at a time, so both saw the same load.

**Where the time goes.** At tt before the changes (wall, seconds): tuning 177, isf 56,
pump 28, start 26, chain 22, noise 20, pfd 18, bias, hold and passives 10, then ~27 s for
the model and the logic on the model (Icarus). The tuning part is 16 transients of 4.3 ns
at 2.05 ps, each after a `reset` that reloads the deck (~0.5 s CPU). The isf part is one
transient of 19,700 points. The start run's noise kicks add breakpoints (6,900 points at
tt, 10,000 at fast, against 5,650 from its step). The pump spends 2.8 s in its .dc sweeps
and the rest in its 40 both-on transients.

The frozen-tank noise deck is 30 operating points and little else: with one frequency in
place of 15 it took the same 16 s. ngspice's default search (direct Newton, then gmin
stepping) took 603 iterations (0.73 s) for one operating point of the oscillator's decks,
and source stepping alone (`gminsteps=0 noopiter`, as the pump's and pfd's decks already
had) took 74, to the same node voltages within 1e-7.

**Changes kept.**

- Source-stepped operating points in the isf, start, chain, ref_buf, hold and frozen-tank
  decks, and in the tuning deck when the model bench asks for it (`op_options`). The
  tuning deck that the loop and drift benches build is unchanged.
- The bias run ends at 0.5 us in place of 1.5 us. On the stored runs the settling time
  read the same at every corner, and vmid moved by 1.1e-5 V.
- The start run ends at 50 ns in place of 60 ns. On the stored runs the start read the
  same at every corner and the swing moved by 0.2, 0.6 and 0.01 % at tt, slow and fast.
  The new tests hold both readouts on the shorter runs.

| corner | bench wall before (s) | after (s) | fit CPU before (s) | after (s) |
|---|---|---|---|---|
| tt | 383.2 | 347.8 | 254.0 | 223.8 |
| slow | 272.6 | 259.3 | 210.6 | 195.6 |
| fast | 300.5 | 259.6 | 254.3 | 216.6 |

The noise part fell from 16.5, 12.5 and 19.9 s of CPU to 5.1, 4.7 and 4.9 s, the start
from 20.9, 17.4 and 35.7 s to 17.7, 14.2 and 28.1 s, and the tuning by 3-11 s.

Every printed figure of the bench moved by less than 0.02 % at tt, slow and fast (the
largest: isf_dc_rad_per_fc at fast, -5.20124e-6 to -5.20225e-6 rad/fC), except these:

| figure | tt before / after | slow before / after | fast before / after |
|---|---|---|---|
| vco_start_ns | 21.260 / 21.125 | 32.027 / 32.037 | 18.060 / 18.238 |
| vco_swing_v | 1.00428 / 1.00246 | 0.767116 / 0.762309 | 1.20448 / 1.20369 |
| isf_fit_residue_fs | 0.390243 / 0.390236 | 1.81208 / 1.81208 | 0.304422 / 0.304057 |

The start grows from seeded noise kicks, so a change in the deck's numerics moves it by
about one tank cycle (0.13 ns): -1.1, +0.1 and +1.4 cycles here. bw_min_mhz (11.7649,
11.4844, 12.7294), bw_max_mhz, peaking_max_db and jitter_ps moved by at most 0.006 %
(at slow), and relock_us, lock_us and the monitor's figures did not move.

**Tried and dropped.**

| change | result |
|---|---|
| `.save` of only the vectors read, in the pfd, pump, bias and hold decks | no gain: 16.9 / 23.4 / 5.2 / 3.1 s of CPU before, 17.7 / 21.9 / 6.0 / 2.7 s after (tt) |
| tuning without `reset` between bands | 118 to 110 s of CPU, but every band after the first differs, and one band's curve then peaks at 0.268 V, inside the window, so the readout fails |
| tuning at 50 steps of 1.04 x 8.7 GHz (was 1.12 x), the first leg at 1.2 ns, the last leg 1.1 ns | bw_max 13.86 to 14.05 MHz (past its limit of 14), bw_min +1.1 %, relock 0.853 to 0.996 us, lock control +0.5 % (tt) |
| isf with 16 kicks in place of 20 | jitter within 0.3 %, but at fast isf_dc -5.20e-6 to -3.77e-6 rad/fC and L at 1 MHz +0.54 dB, because the flicker through the ISF's mean sets L there |
| isf kicks every 3 cycles | the readout fails: fewer than 2 usable crossings after a kick |
| hold run 4 us in place of 5 us | tau within 0.3 %, 0.2 s saved |
| default operating-point search in the bias deck | 2.7 to 4.3 s at tt and 4.3 to 10.3 s at fast (6.0 from 8.2 s at slow), and vmid at fast 0.6290 in place of 0.6301 V |

**What is left.** The tuning curves (81-100 s of CPU) and the ISF run (42-44 s) are 61-64 %
of the fit, and every way tried to shorten them moved a figure. The fault
`bias_cp_leg_width` reruns the whole bench at each corner: 14.4 bench-minutes at the wall
times above, against 15.9 before.
