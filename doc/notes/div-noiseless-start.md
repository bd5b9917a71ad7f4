# div2_cml: a noiseless simulation stays at the balanced point

**Run.** div2_cml (schematic) with a clean tank-like sine at 4-10 GHz, tt and slow, started
from the DC operating point, in design decks before the committed benches.

**What it showed.** Some sizings gave flat outputs (both sides at the balanced level, a
differential of under 1 mV) for the whole run, at clock frequencies where the same circuit,
once started, divided well.

**Cause.** The circuit is exactly symmetric, and ngspice's transient has no noise: the
operating point is the balanced state, and the clock drives both sides alike, so nothing
breaks the symmetry. Where the small-signal loop gain per clock cycle is under 1 (the
balanced state is then locally stable while the dividing state is too) the simulation
never leaves it; a 2 % load mismatch built into one of those sizings did not start it
either. A real divider is started by its own noise and mismatch, and by the VCO's slow
amplitude growth.

**Fix.** The cell stays symmetric; every deck that runs it seeds the master latch of each
div2_cml with `.ic v(X.mp)={vdd} v(X.mn)={vdd-0.4}` (X the instance), as the committed
benches do. A deck that runs the whole loop must do the same for both /2 stages (nodes mp
and mn of xd1 and xd2 inside pll_analog, e.g. `v(x1.xd1.mp)` for an instance x1 of
pll_analog), and can use the seed to choose the divider's starting phase.
The final sizing has a hold loop gain of 1.4-1.8 at balance, so its balanced state is
unstable and rounding alone can start it: tb_div2_cml without the seed divided in both
stages at tt (7.84 GHz), but at slow only the first stage had started by the end of the
6 ns run (the second read 1.25; at 9.4 GHz, 1.46). The seed is what makes the start prompt
and deterministic.

A seeded run only shows that the dividing state holds. At ss_bcs the former sizes held it
when seeded but, started balanced, the second stage locked into a free-running mode
(design note "div2_cml: the second stage free-runs at slow devices with fast passives"),
so `tb_div2_cml` also runs unseeded with a small kick (`--set seed=0 --set kick=20u`).
