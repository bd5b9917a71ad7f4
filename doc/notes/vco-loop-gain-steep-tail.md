# vco_core: a tail that rises at slow starts band 15 on the RF model but overstresses the pair

**Change.** The wide pair and the re-balanced tank of the note "vco_core: a wide pair in a
re-balanced tank does not start band 15 at slow on the RF model" (pair 60 um in 6
fingers, coil 0.433 nH, fixed MIM 13.9 um a side), with a tail whose current falls from
slow to fast. In the bias block the ib_vco leg becomes 10x XMP1 from the beta multiplier's
pMOS gate (~120 uA at tt), and a second I_R leg into an nMOS mirror takes I_R back out of
it (XMO7, XMK1, XMK2), so that the tail's diode gets 10 I_beta - I_R. The difference moves
far more over the corners than either current alone. The tail is 800 um in 400 fingers on
a 4 um diode, undegenerated, so that it stays in saturation with its drain at ~0.26 V at
slow. A 0.2 Ohm wire estimate is placed in its source strap.

**Figures.** `benches/vco_start.py --local CORNER` (design run, extracted bank):

| corner | loop_gain_min (band) | band 0 / 7 / 15 | oscillator current (mA) |
|---|---|---|---|
| tt | 1.820 (7) | 1.844 / 1.820 / 1.824 | 11.54 |
| slow | 1.510 (15) | 1.667 / 1.553 / 1.510 | 14.56 |
| fast | 1.700 (0) | 1.700 / 1.742 / 1.787 | 8.66 |

`benches/vco.py --local CORNER` (design run, extracted bank, all 16 bands):

| row | tt | slow | fast | limit | committed design (slow, fast; signoff sim, extracted bank) |
|---|---|---|---|---|---|
| f_low_ghz | 7.182 | 6.948 | 7.449 | max 7.68 | 6.782, 7.310 |
| f_high_ghz | 8.354 | 8.068 | 8.684 | min 8.0 | 8.154, 8.678 |
| overlap_min_pct | 119.1 | 54.4 | 211.7 | min 30 | 126.1, 184.4 |
| swing_min_v | 1.180 | 1.238 | 1.028 | min 0.4 | 0.490, 1.200 |
| mim_fraction_pct | 59.10 | 61.41 | 57.12 | min 55 | 62.09, 56.69 |
| vds_max_v (the pair) | 1.417 | **1.605** | 1.226 | max 1.5 | 1.287, 1.464 |
| reach_min_steps | 1.086 | **0.733** (band 0 up) | 1.519 | >= 1 (design) | 1.089, 1.412 |
| kvco_spread_max_pct | 15.7 | 38.3 | 13.8 | +-20 (design) | 26.8, 11.2 |
| Kvco at mid-rail, bands 7 / 8 (MHz/V) | 275 / 268 | 221 / 208 | 359 / 354 | | |
| bench_wall_s | 470 | 886 | 917 | | |

The bench times were read on a loaded machine (the slow and fast runs side by side with
other simulations) and are not a fair figure of the deck.

`benches/vco_drift.py --local` (design run over tt, ss and ff, extracted bank; 864 s):

| process | margin_min_steps (row drift_reach, min 0) | largest pull from mid-rail (steps) | largest drift of a held band at mid-rail (steps) | committed design (margin; drift run on the schematic bank) |
|---|---|---|---|---|
| tt | **-1.722** | 2.66 | 1.86 | 0.36 |
| ss | **-0.974** | 1.76 | 1.16 | 0.39 |
| ff | **-1.313** | 2.51 | 1.62 | 0.25 |

Every worst case is a band chosen at -40 C and run at 125 C. The tail current now rises
steeply with temperature at each process corner, so the swing, and with it the
varactor's and the pair's mean capacitance, moves a held band by 1.2-1.9 steps between
the temperature ends, against 0.21-0.33 step in the committed design.

**Why it was not kept.** The loop gain holds at every corner, but device_vds fails at
slow and drift_reach fails at every process corner. The current that starts band 15 at
slow also sets its swing. At slow the tank now swings 1.24-1.45 V differential
against 0.49 V, which puts 1.605 V on the pair (vdd plus one side's peak, less the tail
node at ~0.26 V) and spreads the varactor's C-V step over more than the control window:
its reach falls to 0.73 step in band 0 and its Kvco at mid-band halves. Fast moves the
other way and is well inside every limit. The same slope over temperature is what breaks
the held-code drift. A swing that suits the varactor needs the gm at
slow from width rather than current, and the width costs the MIM's share (see the note
on the wide pair).
