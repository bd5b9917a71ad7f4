# cp: static offset past 5 ps at the ss crossings

**Run.** tb_cp_offset at the four crossings with the present oscillator's control-input
stand-in, `.venv/bin/python scripts/tb.py tb_cp_offset --corner CROSSING` on 2026-12-23
(schematic). The aim is |offset| at most 5 ps at codes 0, 8 and 15 and at vctrl 0.3 V,
vdd/2 and vdd - 0.3 V. The lock line of the loop bench is 20 ps.

**What it showed.** ff_hot and ff_wcs stay inside. Both ss crossings miss by a fraction of
a picosecond, and every one of their points leans the same way (fb early).

| crossing | code 8: 0.3 V / vdd/2 / vdd - 0.3 V (ps) | code 0 (ps) | code 15 (ps) | max abs (ps) |
|---|---|---|---|---|
| ss_cold | -4.81 / -4.86 / -5.60 | -3.39 / -4.41 / -5.56 | -5.52 / -5.11 / -5.48 | 5.60 |
| ss_bcs | -2.45 / -1.90 / -4.85 | -1.22 / -1.57 / -5.20 | -2.80 / -2.15 / -4.66 | 5.20 |
| ff_hot | +1.82 / -0.63 / -4.30 | +2.13 / -0.74 / -4.85 | +1.77 / -0.29 / -4.07 | 4.85 |
| ff_wcs | +2.27 / -0.36 / -2.03 | +2.54 / -0.50 / -1.66 | +2.04 / -0.33 / -2.13 | 2.54 |

**Cause.** The zero of the pump's net charge sits where the charge of the switch edges is
cancelled by a phase error. The deck reads that charge at zero phase (cp_off_pN_qnet_fc):
1.10-2.54 fC at ss_cold and 0.42-2.08 fC at ss_bcs, always of the same sign, against
-0.95 to +1.06 fC at ff_wcs. Divided by the current the phase sees (~390-480 uA), it
gives the offset. At ss_bcs the charge is largest at the window's top, where the up
side's source has the least headroom. At ss_cold it is high over the whole window, so
every point sits near 5 ps. Which switch leaves the extra charge was not traced further
than the deck's readout. The pump's
design page already lists ss_cold at 5.53 ps with the earlier stand-in as an
open point (section "Open points").

**Fix.** None in this change. The mend is the centring step of the pump's design page:
the switch widths or the switch drivers' strengths moved so that every point shifts by
about +1.5 ps. That shift applies at every corner. It would take fast's 0.3 V points
from +2.2 ps to near +4 ps and would move the loop bench's static error at tt, slow and
fast. It is therefore not a small mend inside the crossings' scope, and it needs
tb_cp_offset at every corner (~6-15 minutes a run) and the loop bench. The row stands in
the pending list (cp_offset_ss_crossings). The loop at ss_cold and ss_bcs settles within
20 ps in 9 and 8 cycles and ends at -4.1 and -5.8 ps (loop bench design runs).

**Status.** Met with the static NAND pfd, which replaced the dynamic cell: 3.56 ps at
ss_cold and 4.49 ps at ss_bcs (`scripts/tb.py tb_cp_offset --corner CROSSING`, design
runs of 2026-12-23, schematic). The pump's switches are unchanged.
