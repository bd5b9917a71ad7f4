# vco_core: a constant-gm tail alone does not start band 15 at slow on the RF model

**Loss budget.** The tank's loss was split block by block at the start-up bench's
resonance: the start-up bench's deck with a 0 V source in series with each block's tank
connection (pair, fixed MIM, varactor branch, bank, coil, first div2_cml, out_buf), the
tail off, control at mid-rail, pair and varactors on the RF model, extracted bank. This
was a design run of the design as committed before this note.

| corner, band | f0 (GHz) | coil | bank | varactor | pair (off) | loads and MIM | G_tank (mS) | pair, tail on (mS) | gm/G |
|---|---|---|---|---|---|---|---|---|---|
| slow, 0 | 7.79 | 4.09 | 1.63 | 1.02 | 0.15 | 0.12 | 7.02 | -7.28 | 1.036 |
| slow, 7 | 7.21 | 4.76 | 1.75 | 0.90 | 0.13 | 0.12 | 7.65 | -7.32 | 0.957 |
| slow, 15 | 6.71 | 5.48 | 1.43 | 0.80 | 0.11 | 0.11 | 7.92 | -7.36 | 0.929 |
| tt, 15 | 6.89 | 5.21 | 0.92 | 0.89 | 0.15 | 0.11 | 7.27 | -9.78 | 1.345 |
| fast, 0 | 8.08 | 3.81 | 1.77 | 1.22 | 0.22 | 0.12 | 7.14 | -11.51 | 1.611 |

The coil alone (Q = 10 at 7.84 GHz, ~8.6 at 6.7 GHz) is 69 % of the loss in band 15 at
slow, so even a lossless bank and varactor would leave gm/G at ~1.3 with the present pair.
The pair at slow gives 7.4 mS from 7.75 mA: at 125 C on ss its tail node sits at 0.25 V
and its overdrive is high, so gm grows only as ~I^0.35. Reaching 1.5 by current alone
would take ~3.9x the tail current, which the 1.5 V drain-source rating at fast does not
allow while the tail follows I_R (fast gets ~1.3x the slow current).

Design runs of the same deck at slow, band 15 (one change at a time):

| change | gm/G | pair capacitance, tail on (fF) |
|---|---|---|
| none (36 um in 18 fingers) | 0.929 | 84 |
| 36 um in 6 / 4 / 2 fingers | 0.986 / 0.997 / 0.971 | 75 / 75 / 95 |
| tail 390 units (+14 % current) | 0.977 | 86 |
| pair 48 um in 18 fingers | 1.091 | 110 |
| pair 60 um in 6 fingers | 1.270 | 131 |
| pair 72 um in 6 fingers | 1.353 | 160 |
| varactor L = 0.15 um | 0.993 | 84 (varactor 113 to 85 fF) |

**Change.** The tail takes the bias block's beta-multiplier current in place of I_R (the
ib_vco leg mirrored from the multiplier's pMOS gate, 5x XMP1), so that the pair's gm, not
I*R, is held over the corners. The tail's degeneration is removed (it narrowed the spread
that is now wanted) and the tail is 200 units. The pair is 36 um in 4 fingers of 9 um,
which the table above shows to be the best finger width on the RF model.

**Figures.** `benches/vco_start.py --local CORNER` (design run, extracted bank):

| corner | loop_gain_min (band) | band 0 / 7 / 15 | oscillator current (mA) |
|---|---|---|---|
| tt | 1.582 (7) | 1.612 / 1.582 / 1.583 | 11.04 |
| slow | 1.115 (15) | 1.253 / 1.152 / 1.115 | 10.79 |
| fast | 1.796 (0) | 1.796 / 1.838 / 1.886 | 10.85 |

**Why it was not kept.** Slow stays far under 1.5. In this bias block the multiplier's
current moves little from fast to slow, and the undegenerated tail takes about the same
current at every corner (10.8-11.0 mA): the slow corner gains 39 % of current, which its
gm turns into 19 %. At fast that is 0.77 mA more than now, so the
pair's 1.464 V of drain-source stress would rise. The vco bench and the drift run were not
run, since the row is not met.
