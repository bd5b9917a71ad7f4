# div2_cml: the first fb edge comes late after a kicked start

**Run.** `benches/vco.py --local ss_bcs` and `--local slow` with the 7 um hold pairs and
74 fF coupling caps, while the clock bias resistors were still 21 kOhm (schematic). At
ss_bcs bands 0 to 3 and the MIM-share run failed with "1 fb rising edges ... need 2", at
slow bands 0 to 7.

**What it showed.** The chain divides in those runs. fb's first two rising edges are
32.05 to 32.1 tank cycles apart in the bench's waveforms, but the first edge comes 23 to
27 tank cycles after div_rstb rises at ss_bcs and 30 to 34 at slow, where the bench
expects about 16 cycles plus 0.2 to 0.5 ns. The second edge then falls after the end of
the bench's window (by up to 0.34 ns at ss_bcs).

**Cause.** The clock gates' bias network. Each gate is biased from MD through XRBP, and
with the larger coupling cap its time constant grew from ~1.3 ns (21 kOhm with 46 fF and
the gate) to ~2 ns. The bench kicks the tank at 20 ps and releases div_rstb at 1 ns. The
kick and the first stage's change of output level move the gates of both stages, and the
second stage only divided once they had settled (at 2.3 ns in band 0 at slow). Until
then c4 misses pulses, and the /8 counts from a later edge.

**Fix.** XRBP and XRBN are 5.3 kOhm (rppd 0.5 x 10 um), which settles the gates in
~0.5 ns: in band 0 at slow the second stage divides from 0.9 ns and fb's first edge comes
at 3.5 ns instead of 4.9 ns. The shunt takes ~1-2 % of the clock at the first stage and
~7 % at the second, and the high-pass corner (~0.3 GHz) stays far below the second
stage's 3.5 GHz. A late first edge would be harmless in the loop, since the pfd is
released only after the first fb edge, but the VCO bench reads the division from the
second edge within a fixed window.
