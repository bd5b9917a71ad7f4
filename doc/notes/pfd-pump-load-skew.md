# pfd: ref -> up and fb -> dn delays differed by the pump's switch loads

**Run.** The pfd driving the real cp (out held at vdd/2), ref leading fb by 200 ps, tt,
schematic (a design deck, the forerunner of tb_pfd).

**What it showed.** ref -> up 152 ps, fb -> dn 125 ps: 27 ps apart. In lock the loop would
sit 27 ps off (equal up and dn widths need the edges 27 ps apart), above half the 20 ps
lock line by itself.

**Cause.** up and upb drive the pump's pMOS switches (24 um), dn and dnb its nMOS
switches (8 um): the same output stages see about three times the gate load on the up side.

**Fix.** Two dummy nMOS gates of 8 um in the pump, one on dn and one on dnb (XMDL1,
XMDL2), so both pairs carry a like load. ref -> up 152 ps, fb -> dn 149 ps at tt; tb_pfd
(ref and fb through ref_buf) gives a residual offset of ~3 ps at dt = 0.

**Later.** The pump's switches are now driven by gate drivers of its own, which present
~20 um of gate on each of up, upb, dn and dnb, so the dummy gates went; tb_pfd gives
ref -> up 186.3 ps and fb -> dn 186.4 ps at tt (schematic). With the static NAND
detector tb_pfd gives ref -> up 296.0 ps and fb -> dn 296.1 ps at tt (2026-12-23).
