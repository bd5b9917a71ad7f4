# pfd: two DC states of the evaluate node

**Run.** tb_pfd at ss_cold (ss, 1.14 V, -40 C, res/cap wcs; schematic), with a weak
keeper on b gated by the output node c.

**What it showed.** The operating point at every point of the sweep needed source
stepping, which failed ("source stepping failed"); the transient then went on from
whatever point ngspice had.

**Cause.** With ref low and rstb high, b is driven by nothing but the keeper (XMP3 is off
because a is precharged, XMN2 is off because ref is low). b high with c low and b low
with c high both hold: two DC states. In a power-up with rstb high the second one would
be a stale UP until the first fb edge.

**Fix.** The weak pMOS on b (0.15 um / 0.5 um) has its gate on vss: an always-on
pull-up. b has one DC state; when the cell fires, XMN2-XMN3 overcome it for the pulse.
tb_pfd at ss_cold then ran clean, with the same figures as before (reset 285 ps,
offset at dt = 0 ~3 ps).

**Status.** The dynamic cell has left the design. The static NAND detector in
`circuits/pfd.sp` has no evaluate node and no keeper: every node is the output of a
static gate, and its power-up state is set by rstb (held low until the logic releases it).
