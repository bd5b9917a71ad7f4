# pfd: aligned edges gave no output pulse

**Run.** A short pfd deck (tb_pfd's netlist, one edge pair, design aid) at tt, schematic,
on a static version whose reset went straight into the set gate f of each side and whose
outputs were taken from f.

**What it showed.** With ref and fb aligned, up and dn never crossed half supply. The set
node f dipped to 0.86 V and came back. That is a dead zone around zero phase error.

**Cause.** The reset NAND fires from the same input gates a as f does, one gate after
them. With both edges together, the reset reached f before f had fallen, so the set was
cancelled before it began.

**Fix.** The outputs come from a separate set gate g = NAND(a, b, rstb), which the reset
does not reach. The reset still frees f at once, which keeps the blind time short. The
outputs then carry a full pulse at zero phase error (tb_pfd).

**Status.** This change is not in the design yet: with the dynamic pfd the wider up switches raise the static offset, and with the static pfd the model disagrees with the transistor loop by more than 20 % at slow (review table, L-4 and L-5).

**Status (static NAND detector).** The detector now in the design takes its outputs from
the output latch, which the clear reaches only through the reset path (~170 ps at tt),
so aligned edges give a full pulse (276 ps at tt, tb_pfd, 2026-12-23).
