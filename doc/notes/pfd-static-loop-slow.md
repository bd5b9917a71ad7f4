# pfd: the static detector on the pump as built missed the model row by 0.15 % at slow

**Run.** The loop bench at slow, `benches/model.py --loop --local slow` (extracted bank
with the off-state divider), on a copy of the project whose pfd is the static NAND-gate
tri-state detector of "pfd: the dynamic cell lost a reference edge half a nanosecond
after a reset". The pump and filter are as built (Icp0 = 6 I_R, full legs, R 10 kOhm).
The two earlier static runs had the re-centred pump (Icp0 = 5 I_R, half legs).

**What it showed.** The loop settles in 13 cycles, against 17 with the dynamic cell, and
ends at -0.06 ps. The model disagrees by 20.15 % (model_error_pct, row at most 20). The
same command on the design as built, with the dynamic cell, gives 17 cycles and 13.73 %.

| cycle | 8 | 10 | 12 | 14 | 17 | 21 |
|---|---|---|---|---|---|---|
| transistors, static pfd (ps) | +8.1 | -13.9 | -22.4 | -19.4 | -2.4 | +9.0 |
| model (ps) | +19.3 | +5.4 | -2.2 | -5.3 | -5.5 | -3.3 |
| transistors, dynamic pfd (ps) | +17.3 | -5.2 | -18.6 | -23.3 | -16.4 | -5.8 |

**Cause.** With the static cell the transistor loop turns faster than the model after
the first 50 ps: it crosses zero a cycle earlier than with the dynamic cell, and three
cycles before the model, and rings once more. The model's
detector is the ideal tri-state and its fit comes from the oscillator and pump, so the
difference is in the detector's behaviour in the loop. It was not traced further.

**Fix.** None. The static cell stays out of the design, and the dynamic cell with its
lost edge stays in.

**Status.** Best figure of the static pfd in the loop: 20.15 % at slow. tt and fast were
not run with it, because the row already fails at slow.

**Status (static NAND detector).** The static detector now in the design is a new cell
(set gate, two latches a side, the reset path as its delay). `benches/model.py --loop
--local tt` on it (2026-12-23, extracted bank, pump as built) settles in 11 cycles, ends
at -5.31 ps and reads model_error_pct 12.99; the transistors lag the model by up to
13 ps in cycles 5-9 and sit up to 7 ps nearer zero than it from cycle 25 on. Slow and fast were not run
with it, and the model does not yet carry its reset and blind time.

**Status (model with the pfd's blind time and the pump's charge per window).** The model
now takes the static detector's reset delay and blind time and the pump's charge per
window, both measured at the preset on the pfd and pump in lock. On the same transistor
runs the loop bench reads 9.99 % at tt, 12.56 % at slow and 8.82 % at fast
(`.venv/bin/python benches/model.py --loop --local CORNER`, 2026-12-23, extracted bank,
schematic), against 12.99, 12.05 and 17.06 % for the earlier model replayed on the same
runs. The transistors still overshoot further than the model at slow (19.4 against
7.1 ps); see the note "the oscillator's control input is not on the model's filter".
Closed.
