# cp: the replica amplifier lost its gain at the top of the window

**Run.** The ota's open loop with out held at 0.55-0.7 V (the level the pump's trim gate
needs) and the common mode swept 0.3 V to vdd - 0.3 V, at tt, slow, fast and ss at
-40 C (schematic; the forerunner of tb_ota). First version: both pairs at L = 1 um.

**What it showed.** ~28 dB in mid-range, but 6 dB at vcm = 0.9 V (tt) and 10 dB at
0.8 V (slow) with out at 0.6 V.

**Cause.** The nMOS pair stays saturated only while out > vcm - Vtn. This kit's nMOS has a
strong reverse short-channel effect: Vt is ~0.2 V at L = 1 um and ~0.31 V at 0.25 um
(~0.44 V at 0.13 um), so the long pair entered triode ~0.1 V earlier.

**Fix.** Both pairs at L = 0.25 um (widths scaled to keep the current density). tb_ota:
>= 18.5 dB over the window at tt, 16.5 dB at fast and 14.6 dB at slow at vdd - 0.3 V,
25-26 dB in mid-range.

**Later.** The single-stage ota was replaced by a folded cascode (same input pairs, their
drains folded into a cascoded output branch): tb_ota gives 39.8 dB at tt, 37.5 dB at slow
and 41.1 dB at fast at the worst point of the window (schematic).
