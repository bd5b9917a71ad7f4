# Loop: bandwidth re-centred on the measured Kvco

**Run.** The model bench on the pump as first built (Icp0 = 6 I_R, legs b1-b3 at 0.066,
0.135 and 0.28 Icp0, filter R 10 kOhm), extracted bank, `benches/model.py --local
CORNER`. The loop was 11.76-13.86 MHz at tt, 11.48-18.24 MHz at slow and 12.73-14.43 MHz
at fast, with peaking 0.79, 1.71 and 0.87 dB. bw_high and peaking failed at slow, and
bw_high at fast.

**Cause.** Kvco came in at 380-463 MHz/V at bands 7-8 against the 300-375 MHz/V that
Icp0 was set for. The legs were sized to cancel the fall of Kvco from code 0 to code 15,
which is 1.50x at tt and 1.63x at fast but only 1.09x at slow (500 and 459 MHz/V at
mid-rail, model bench, extracted bank), so at slow the high codes got up to 1.48x too much gain (bw_max at band 14, peaking at
band 14).

**Fix.** Icp0 is 5 I_R (XMPS 125 um, was 150 um) and the legs carry 0.3 of their former
weight (0.02, 0.04 and 0.084 Icp0). The nMOS side follows: XMNS and the trim XMNT scale
with XMPS, so vtr keeps its bias, and the nMOS legs scale with the pMOS legs. The filter
is unchanged. The sizes were chosen by scaling the pump tables of the first cut's
parameter sets (model bench, tt, slow and fast) and rerunning the model on them. Over
Icp0 of 0.75-0.9 of the first cut and leg weights of 0.2-0.6 the spread of the
bandwidth over every band and corner stayed at ~1.5x, so the choice only places that
spread inside 6-14 MHz. Lower legs move the slow corner's top down more than the other
corners' bottom.

| figure | tt | slow | fast |
|---|---|---|---|
| Icp at mid-rail, code 0 / 8 / 15 (uA) | 315.7 / 343.7 / 363.7 | 268.0 / 291.6 / 308.4 | 375.9 / 409.4 / 433.4 |
| bw_min_mhz (at least 6) | 8.48 | 9.49 | 8.42 |
| bw_max_mhz (at most 14) | 10.70 | 12.66 | 11.38 |
| peaking_max_db (at most 1.5) | 0.95 | 0.77 | 1.11 |
| jitter_ps (at most 1.5) | 0.163 | 0.339 | 0.131 |
| relock_us (at most 1.5) | 0.923 | 0.879 | 0.801 |
| lock_us (at most 35) | 28.06 | 31.41 | 28.06 |
| monitor_detect_us, monitor_false_flags | 7.23, 0 | 7.23, 0 | 7.23, 0 |
| model bench wall time (s) | 379 | 503 | 669 |

(Model bench, `benches/model.py --local CORNER`, extracted bank, schematic for every
other block; two runs at once on a shared host.)

The transistor loop, `benches/model.py --loop --local CORNER --cycles 44` (extracted
bank, two runs at once):

| figure | tt | slow | fast |
|---|---|---|---|
| preset band, vctrl (V) | 5, 0.612 | 2, 0.557 | 9, 0.718 |
| settle_cycles (at most 40) | 11 | 10 | 12 |
| model_error_pct (at most 20) | 11.43 | 11.47 | 15.48 |
| model_settle_cycles | 10 | 9 | 10 |
| power_mw (at most 40 at tt) | 27.79 | 21.80 | 34.70 |
| err_final_ps, err_spread_ps | -3.30, 3.89 | -3.11, 3.17 | -4.03, 4.67 |
| bench wall time (s), of which the transistor deck | 1612, 1549 | 1724, 1643 | 1613, 1528 |

Each corner has settled by cycle 12 and then holds, so 31 cycles (settling plus the 20
held cycles the bench asks for) is the shortest run that shows every corner settled,
and CI's 36 cycles are enough (read from the 44-cycle runs, whose first cycles a
shorter run repeats). The transistors undershoot further than the model (to
-18.6 ps at cycle 16 at slow, against -8.8 ps), and from about cycle 20 on they come
back by ~3 ps on alternate cycles. The earlier attempt at Icp0 = 5 I_R with half-weight
legs, on the pump before its resize, undershot past the 20 ps line at slow until
cycle 18.

The pump's own decks with the new sizes (`scripts/tb.py tb_cp_offset --corner CORNER`,
`scripts/tb.py tb_cp --corner CORNER`, schematic):

| figure | tt | slow | fast |
|---|---|---|---|
| static offset, max abs over codes 0, 8, 15 and the window (ps) | 3.49 | 4.80 | 3.33 |
| the same at Icp0 = 6 I_R (ps) | 3.72 | 4.78 | 2.72 |
| charge at zero phase, max abs (fC) | 1.14 | 1.58 | 0.95 |
| Icp at vdd/2, code 0 (uA), Icp code 7 / code 0 | 311.8, 1.152 | 311.2, 1.149 | 314.7, 1.153 |
| mismatch max, droop at 0.3 V / vdd - 0.3 V (%) | 0.32, +0.30 / -2.96 | 0.30, +0.23 / -3.48 | 0.51, +0.56 / -2.90 |

The static offset stays inside the pump's 5 ps aim, because the charge left at zero phase
fell with the current. The change is kept.

The reference spur (`benches/spur.py --local CORNER`, extracted bank) reads -69.62 /
-71.30 / -77.51 dBc at tt / slow / fast, against -69.34 / -71.55 / -77.58 dBc before.

At slow tb_cp's first operating point reports a singular matrix at vwin's resistor
before the source stepping that every run of the deck uses, so `scripts/tb.py` exits
with 1 although every figure is printed. The pump before the change gives no such
notice at slow (same command on a copy of the former cells).

Not run with the new sizes: tb_cp and tb_cp_offset at the crossings, the replica loop's
AC loop gain, mismatch samples (the spur's among them), and the clean-clone CI run.
