# Loop: the model runs ahead of the transistors at ff_wcs

**Run.** The loop bench at the ff_wcs crossing (ff, 1.26 V, -40 C, rppd and cap_cmim wcs),
`.venv/bin/python benches/model.py --loop --local ff_wcs` on 2026-12-23, schematic with the
extracted bank. The loop settled in 10 cycles, but model_error_pct read 21.18 against the
row's 20. The other three crossings read 11.8-13.5 % in the same runs.

**What it showed.** The two trajectories agree at the step (+100.3 ps) and at the end
(within 5 ps from cycle 13). In between the transistor loop lags. The difference grows from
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
case where it would weigh most. This was not confirmed by a run: each loop run takes
~28 minutes here.

**Fix.** None in this change. A mend would slow the replica loop (larger Cc and Cd in the
pump) or give the model the pump's charge in single-sided windows. The first changes the
pump at every corner, and the second changes the model, so both move the three CI
corners' figures and need their own runs. The row stands open in the pending list.
