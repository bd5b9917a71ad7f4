# div8_tspc: the first fb edge comes late after a kicked start

**Run.** `benches/vco.py --local ss_bcs` with the repaired div2_cml (schematic). Bands 0
to 3 and the MIM-share run failed with "1 fb rising edges ... need 2".

**What it showed.** The chain divides in those runs. fb's two rising edges are 32.06 to
32.07 tank cycles apart, but the first edge comes 23 to 27 tank cycles after div_rstb
rises, where the bench expects about 16 cycles plus 0.2 to 0.5 ns. The second edge falls
0.07 to 0.34 ns after the end of the bench's window.

**Cause.** The bench kicks the tank at 20 ps and releases div_rstb at 1 ns. At ss_bcs the
second div2_cml starts dividing at ~0.9 ns and cml2cmos's self-biased NAND still settles
(its input time constant is ~1.2 ns), so the first c4 pulses after release are short.
In a band 0 run with intermediate sizes, c4 was low for 0.1 ns before its second rising
edge after release, too short
for stage 1 of the /8 to precharge, and the /8 counted from a later edge. The count is
right from then on.

**Fix.** None in the divider: a late first edge is harmless, since the pfd is released
only after the first fb edge. The VCO bench's window must leave room for it at the fast
corners of the tank: at ss_bcs it ends up to 0.34 ns too early for the bands above 8.6 GHz.
That bench belongs to the oscillator, so the window was not changed here.
