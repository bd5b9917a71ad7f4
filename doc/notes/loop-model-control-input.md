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

**Fix.** The model's filter has a third branch, Rg in series with Cg from vctrl, and the
oscillator is tuned from the gate node, in the s-domain loop (Z and the gates' divider
D = 1/(1 + s Rg Cg)) and in the event loop (three filter voltages in closed form). The fit
measures Rg and Cg on the oscillator's own deck with the tank running (a 10 mV step of the
control up and down; 2.09 kOhm and 0.400 pF at tt, 2.32 / 0.381 at slow, 1.91 / 0.416 at
fast). With the branch the filter's high pole falls and peaking rose to 1.456 dB at slow and
fast, so C1 went from 22 to 28.6 pF (note "the filter re-sized once the oscillator's
control input joined the model").

**Status.** Closed. The loop bench on the built filter reads model_error_pct 7.32, 5.71,
7.81 and 6.44 % at tt, slow, fast and ff_wcs, and in cycles 3-9 the two trajectories now
differ by at most 2.6 ps (design runs of 2026-12-23, extracted bank; the model's page,
"Where the two still differ", for what remains).
