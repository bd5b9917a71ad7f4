# Loop: the oscillator's control input is not on the model's filter

**Run.** The loop bench at tt, slow, fast and ff_wcs, `.venv/bin/python benches/model.py
--loop --local CORNER` (2026-12-23, extracted bank, static pfd), with the model taking the
pfd's blind time and the pump's charge per window.

**What it showed.** Every row passes (model_error_pct 9.99, 12.56, 8.82 and 11.69 %), but
in cycles 3-9 the transistor loop lags the model by up to 9-12 ps at every corner, and at
slow the transistors overshoot by 19.4 ps against the model's 7.1 ps. The first lag was the
same with the DC currents in the model. Cycle by cycle in the slow run, the tank's
frequency sits 1-3 mV (in control voltage, against the free run before the release) off
the tuning curve read at vctrl, behind while vctrl rises and ahead while it falls, as a
lag of about 1 ns would.

**Cause.** The model's filter is the lpf cell alone (R, C1, C2 from its impedance). On
transistors vctrl also feeds XRG (~2 kOhm) into the gates of the six varactors (~0.5 pF),
so C2's share of each window's charge spreads over more capacitance and decays more
slowly, and the oscillator follows the gate node rather than vctrl. A diagnostic replay of
the same four runs with 0.5 pF added to C2 (the fit decks' stand-in for the gates; not a
fit) reads 7.99, 6.31, 8.66 and 6.83 %, with the model overshooting by 12.4, 14.0, 13.6
and 11.7 ps.

**Fix.** None in this change, because the rows pass. A mend gives the model's filter a
third branch (XRG and the gates' capacitance under oscillation, from the oscillator's own
deck) with the oscillator tuned from the gate node. It moves the bandwidth, peaking and
jitter of every band, which then need their own runs.

**Status.** Open. Until then the model's peaking is read without the gates' capacitance
on C2.
