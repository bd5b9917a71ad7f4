# vco_core: Kvco peaked with the varactor gates on vctrl

**Run.** Tuning curves of band 7 at tt (schematic) from constant-vctrl runs over the
control window, with the pMOS varactors' gates on vctrl and their well/S/D nodes
AC-coupled to one tank side each, biased from the replica (vdd/2 + |Vtp|), in one and
then three segments at staggered bias.

**What it showed.** One segment: Kvco within +-20 % of its peak over only ~+-0.15 V, and
the peak sat at ~0.62-0.72 V. Three segments with +-0.13 V of stagger: no better, the top
segment's bias could not rise above ~vdd - 0.05 V.

**Cause.** Each device saw only one tank side's swing (~0.35 V), so its large-signal C-V
step stayed ~0.3 V wide, and it turns at V_SG ~0.45 V (the inversion tail moves the
large-signal step above the small-signal |Vtp| of ~0.35 V): vdd/2 + 0.45 V leaves no
headroom for a segment staggered upward, least at 1.14 V.

**Fix.** Each varactor's gate takes the opposite tank side through a cmim (DC from vctrl
through rppd), so it sees the whole differential swing (~0.7 V): the large-signal step
spreads over the whole window, with two segments ~0.1 V apart: Kvco now changes by at
most 12 % over mid-rail +- 0.9 step in band 7 and 21 % in band 0 (vco bench, tt,
schematic). Each um of varactor also tunes ~4x more in this arrangement.
