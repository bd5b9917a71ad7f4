# Loop: the model runs ahead of the transistors at ff_wcs

**Run.** The loop bench at the ff_wcs crossing (ff, 1.26 V, -40 C, rppd and cap_cmim wcs),
`.venv/bin/python benches/model.py --loop --local ff_wcs` on 2026-12-23, schematic with the
extracted bank. The loop settled in 10 cycles, but model_error_pct read 21.18 against the
row's 20. The other three crossings read 11.8-13.5 % in the same runs, and fast, the nearest CI
corner, read 17.6 % in the clean-clone CI run of 2026-12-22.

**What it showed.** The two trajectories agree at the step (+100.3 ps) and at the end
(within 6.2 ps from cycle 13). In between the transistor loop lags. The difference grows from
+2.9 ps at cycle 2 to +21.2 ps at cycle 7 and falls back below 10 ps by cycle 12.

| cycle | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|
| transistors (ps) | 95.0 | 89.7 | 78.2 | 69.1 | 55.7 | 46.1 | 33.5 | 25.4 | 14.8 |
| model (ps) | 92.1 | 79.5 | 65.0 | 50.4 | 36.8 | 24.9 | 15.0 | 7.0 | 1.0 |

Every crossing shows the same lag at the start, 8-10 ps by cycle 3. At ss_cold, ff_hot
and ss_bcs the transistor loop then catches up, so the difference peaks at 11.8-13.8 ps.
At ff_wcs the transistor loop keeps a smaller step per cycle than at ss_cold (66.8 ps
against 77.1 ps gained over cycles 1-8, for about the same control voltage excursion), while
the model's steps are about the same at both.

**Cause, as far as it was traced.** The oscillator gain is not the cause. Kvco at the lock
point from the preset's own tuning run is 431 MHz/V, and the slope of the fb frequency
against the control voltage over the first 14 cycles of the closed loop reads 444 MHz/V
(both band 1 at 0.542 V, from the same run's saved waveforms). That leaves the charge that the pfd
and pump deliver during acquisition. The model takes Iup from a DC sweep and up less dn
from both-on windows, where the replica loop is quiet. During acquisition each cycle
has an up-only part of 20-100 ps, which moves the dump node and, through the replica
loop's proportional path, the trim current. The pump's design page reports that this
path changes the dn current by up to 23.6 % at fast in a single-sided window, more than
at any other corner. The ff devices at -40 C with the low I_R of wcs resistors are the
case where it would weigh most.

The saved waveforms point the same way. The charge into the filter in each reference
cycle was rebuilt from vctrl with R, C1 and C2 from tb_lpf at the same crossing and the
oscillator's ~2 kOhm, ~0.5 pF control input. Divided by Icp (tb_cp at the crossing, scaled
by the band's pump legs) times the cycle's time error, it is 0.92, 0.84 and 0.84 in
cycles 1-3 at ff_wcs, against 0.92, 0.96 and 0.93 at ss_cold. So at ff_wcs the pump delivers ~10 % less
charge for a given phase error in acquisition than its DC and both-on figures say, and
the model, which takes those figures, runs ahead. This is an estimate from one run's
waveforms, not a separate measurement. No run changed the pump to confirm it: each loop
run takes ~28 minutes here.

**Fix.** None in this change. A mend would slow the replica loop (larger Cc and Cd in the
pump) or give the model the pump's charge in single-sided windows. The first changes the
pump at every corner, and the second changes the model, so both move the three CI
corners' figures and need their own runs. The row stands open in the pending list.

**Status (static pfd, model with the pump's charge per window).** The charge deck on the
pfd and pump in lock measures what the note estimated. At fast a window delivers 19 % less
charge for its error than the DC currents give (direct charge 13 % short, tails another
6-8 %), and at ff_wcs the loop bench's own fit reads a gain of 253 uA about zero with
tails of -9 and -12 % at +100 and -100 ps. With those in the model, `.venv/bin/python
benches/model.py --loop --local ff_wcs` (2026-12-23, extracted bank, static pfd, pump as
built) settles in 11 cycles and reads model_error_pct 11.69 %, overshoot 10.21 ps on
transistors and 7.60 ps in the model. The earlier model replayed on the same run reads
22.08 %. The transistors still lag the model by up to 12 ps in cycles 3-9 (note "the
oscillator's control input is not on the model's filter"). Closed.
