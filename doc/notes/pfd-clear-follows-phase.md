# pfd: the two latches cleared at times that followed the phase error

**Run.** A design deck (tb_pfd's netlist with fb late by dt from -30 to +30 ps in 10 ps
steps, 50 % crossings of both latches and outputs, not kept) at tt, schematic, on the
static NAND detector, and tb_pfd at tt.

**What it showed.** In the first sizing the side set later cleared later, by 7 ps at the
latches (12 ps at the outputs) at dt = -30 ps, and the net width near zero grew only
0.78 ps per ps of dt (tb_pfd dead zone +6.6 ps). With a faster arm latch the sign
turned: the side set earlier cleared later, by 0.09 ps per ps of dt, and the net width
grew ~16 % faster than dt within +-10 ps.

**Cause.** q cannot fall while set is low. With 0.5 um arm devices the set pulse of a
side lasted ~215 ps, so the later side's pulse was still on when the clear came, and its
clear waited for it. Once the pulse was short, the order of q's pull-down stack showed:
with set's device next to q, the node between the two devices charges slowly through it
after the set pulse ends, so a side set long ago had more charge to remove when it was
cleared.

**Fix.** Arm latch at 1 um and set pull-ups at 2 um, so the set pulse ends well before
the clear, and qb's device next to q in q's stack, so the node between is empty whenever
the side is set. The two latches then clear within 0.02 ps per ps of dt of each other
(+-0.7 ps at +-30 ps).
