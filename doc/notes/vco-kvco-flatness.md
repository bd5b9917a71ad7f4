# vco_core: Kvco varies more than +-20 % over the lock region at slow

**Run.** The VCO bench (`benches/vco.py`), every band, Kvco read on the control
staircase and compared over mid-rail +- 0.9 band step (kvco_spread_pct_bN). Schematic bank:
16.6 / 33.6 / 13.8 % at tt / slow / fast (worst band 15 at tt and slow, band 1 at fast).
Extracted bank with the 12.95 um fixed MIM: 26.8 % at slow and 11.2 % at fast
(`signoff sim signoff/coquel.toml vco --corner CORNER`).

**What it showed.** The varactor's C-V step is centred on mid-rail at tt (Kvco peaks at
0.60-0.61 V in every band), but at slow the peak lies at 0.55-0.59 V against a mid-rail of
0.57 V, and at fast at 0.66 V against 0.63 V (schematic). The worst band is band 15 at tt
and slow. The architecture's design target is +-20 % over that range.

**Cause.** The large-signal C-V step of an inversion-mode varactor is spread by the tank
swing. The smallest settled swing changes by a factor of ~2.5 from slow to fast (0.490 to
1.200 V, clean-clone CI run), so no single bias and segment stagger holds the step's width
at every corner.

**Attempts.**
1. One segment with the gates on vctrl and the well and S/D AC-coupled to one tank side,
   biased from the replica: Kvco within +-20 % of its peak over only ~+-0.15 V at tt,
   band 7, peak at 0.62-0.72 V (note "vco_core: Kvco peaked with the varactor gates on
   vctrl").
2. The same in three segments with +-0.13 V of stagger: no better, because the top
   segment's bias could not rise above ~vdd - 0.05 V (same note).
3. Each gate AC-coupled to the opposite tank side (the whole differential swing) in two
   segments ~0.1 V apart: 12 % at tt band 7 and 21 % at band 0 when it was made. The
   arrangement below replaced it when the loop first locked at every corner.

**As built.** Three segments whose six gates share the node gc, held at vctrl through
XRG, and whose wells and S/D take one tank side each through a ~1 pF cmim. The wells are
biased from the replica's three taps (0.072 vdd apart), so the outer segments' steps sit
~0.06 V either side of mid-rail. This gives the figures of the Run section: 16.6 % worst
at tt and 33.6 % at slow on the schematic bank, 26.8 % at slow on the extracted bank.

**Status.** Open, best figure 26.8 % at slow (extracted bank). The loop rows judge what
the spread does: the model bench reads the bandwidth and peaking in every band at
mid-rail and at both ends of the lock region, so the Kvco that the loop sees there is
inside bw_low, bw_high and peaking. A swing-tracking varactor bias (the replica's offset
following the tail current) would narrow the corner spread; it was not tried.
