# pfd: the transmission-gate output stage left 5.5 ps of static offset at fast

**Run.** benches/tb_cp_offset.sp at tt, slow and fast (schematic), with the reworked pump
(hold at the switch gates, 22 / 16 um switches, folded-cascode ota) and the pfd as it
was: evaluate devices XMN2/XMN3 of 1 um, and an output stage where c (6 / 3 um) drives
upb through an inverter and up through an always-on transmission gate (3 / 1.5 um).

**What it showed.** Static offset at most 1.75 ps at tt and 4.13 ps at slow, but
+5.47 ps at fast (code 0, vctrl = 0.3 V), above the 5 ps aim; code 8 and 15 at 0.3 V
gave +3.74 and +3.00 ps there. tb_pfd on that stage (with the former pump) gave up/upb
and dn/dnb skews of 6-11 ps over the corners and crossings.

**Cause** (from the skews and the points where it is worst; not isolated further). up reached the pump through a transmission gate alone, a weaker and later
edge than upb's inverter gives, so the up switch's gate driver (NAND with holdb) and its
dump-side twin (driven from upb) did not switch together; the edge charge they leave
depends on where the edges fall, most at fast and at the bottom of the window, where
the nMOS switch has the most gate drive. The 1 um evaluate devices added a slow fall of
b, which spreads the delay with the input edge.

**Fix.** Each output has a driver of its own: upb = NOT(NOT b) (c now 3 / 1.5 um, upb
6 / 3 um), up = NOT(b through the always-on gate, 2 / 1 um), with the up driver the size
of upb's (6 / 3 um); the same for dn and dnb. Evaluate devices 4 um. tb_pfd then gives
skews of 0.4-4.7 ps and matched delays (ref -> up 186.3, fb -> dn 186.4 ps at tt), and
tb_cp_offset at most 3.58 ps at tt, 4.62 ps at slow and 2.44 ps at fast. Cost: 4 more
devices and a reset pulse 40-50 ps longer.

**Status (static NAND detector).** The detector now in the design keeps this output
stage, driven from its output latch q: up through two inverters, upb through the
always-on gate (2.75 / 1.1 um) and an inverter of up's size. tb_pfd gives up/upb and
dn/dnb skews of -0.05 to 1.4 ps and -2.5 to -5.5 ps over tt, slow and fast, and
tb_cp_offset at most 3.14 ps at tt, 4.08 ps at slow and 3.47 ps at fast (2026-12-23,
schematic), with the pump's switches unchanged.
