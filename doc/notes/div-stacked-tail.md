# div2_cml: a tail source under the clock pair

**Run.** First versions of div2_cml (schematic), in design decks outside the committed
benches, at slow (ss, 1.14 V, 125 C, res/cap wcs): the textbook static CML divider, each
latch a three-level stack: a mirrored tail source (k I_R, L = 0.3-0.5 um, 16-64 um) under
an AC-coupled clock pair (4-12 um, gates biased at 0.7-1.0 V through rppd), under the
track and hold pairs, rppd loads. Tank-like drive, 0.35 V a side through 50 Ohm; the
second divider as load. About 70 sizings were run (tail 8-14 I_R, swings 0.35-0.55 V at
tt, clock bias, pair widths).

**What it showed.** No sizing divided at 8.5 GHz at slow with the second stage working.
Most did not divide at any frequency, 2 GHz included: the outputs sat at their balanced
level, a few mV apart, whatever the seed. The few that divided at 8.5 GHz did so with
the second stage dead.

**Cause.** Headroom. The lv nMOS needs Vgs ~0.62-0.7 V at 25-50 uA/um at slow. From the
balanced output level (vdd - I R / 2 ~ 0.93 V) the latch pair's source sat at ~0.3 V, which
left the clock device and the tail ~0.15 V each: the tail in triode delivered ~60 % of its
mirror current, and the hold pair's loop gain gm R fell to ~0.9 (a DC sweep of one latch in
hold, and the balanced operating points). With a loop gain under 1 the balanced state is
stable: the latches never regenerate. Raising the swing for gain pushed the levels down
further; raising the clock bias squeezed the clock device into triode instead.

**Fix.** The clock devices are the tails: their sources go to vss and their gates are biased
through rppd from the block's own I_R diode (same L), so at balance each mirrors k I_R
(k = 4.5). One level less gives the latch pairs ~0.22 V more, the hold loop gain 1.4 at
slow (1.6 tt), and the first stage divides to 9.4 GHz at slow with the second stage
working (`div_fmax.py tb_div2_cml`, slow; the design page has the sweep). The tail current
is still mirrored from I_R at balance; with the clock it rises on the clock peaks, so the
supply current tracks I_R within about -10 % (slow) / +5 % (fast) instead of exactly
(tb_div2_cml powers against the bias block's I_R at each corner).
