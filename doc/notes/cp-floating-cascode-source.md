# cp: a cascode above each switch starved the up current

**Run.** tb_cp's vctrl sweep at tt (schematic), on a version with the switches below two
cascodes per side (one to out, one to the dump node) and hold acting on the out-side
cascode's gate (pulled to its rail through small pass devices).

**What it showed.** Iup from the up-only windows was 207-250 uA instead of ~360 uA, and
the both-on mismatch ran from -7 % to -66 % over the window. In the waveform the current
into out rose over ~1 ns from 47 uA to 270 uA, and never settled within a 1.2 ns window.

**Cause.** Two things. The out-side cascode's source node floated down to ~0.77 V while
its switch was off, and each up pulse first had to charge it back to ~1.13 V, taking the
charge from the source node (which dipped, then rose until XMPS was in triode). And the
cascode's gate was fed through a 1 um pass device (~100 kOhm) with ~0.2 pF of gate on it:
the source step coupled into the gate, which recovered over ~20 ns.

**Fix.** One cascode per side with the switch pair above it (no floating internal node:
one switch is always on), hold as a wide series switch in the out path (its gate is
static), and 0.6 pF cap_cmim on each cascode gate. The same deck then gave Iup 355-366 uA
over the window and a mismatch within -1.4 % / +0.5 % at tt.
