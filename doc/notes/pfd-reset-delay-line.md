# pfd: a delay line in the reset path doubled the reset

**Run.** A design deck (tb_pfd's netlist with one edge pair, fb 100 ps late, not kept)
at tt, schematic, on the first sizing of the static NAND detector, with the reset of
both latches taken through a delay of two inverters (a weak 0.5 / 0.13 um pMOS in the
first, a weak 0.3 / 0.13 um nMOS in the second) ahead of the reset NAND and its driver.
A second version put the weak pull-up into the reset NAND itself.

**What it showed.** The delay line gave its 150 ps, but the reset NAND and the driver
behind its slow edge added 75 and 50 ps, and both outputs stayed on for 360-430 ps (the
old dynamic cell: 250 ps). With the weak pull-up in the reset NAND the clear line fell
in 150 ps (20-80 %) and both outputs stayed on for 380-640 ps, depending on the pull-
up's size.

**Cause.** A gate of this kit with its real loads takes 40-60 ps at tt (an inverter at
fanout 4 takes 74-80 ps in the same deck), so the reset path that the detector needs
anyway (the pair NAND, the reset NAND with rstb and the driver of the clear line) is
already 150-170 ps from the second latch to the clear. A delay line on top doubles the
reset and the time a side is blind after it, and a weak stage that feeds the heavily
loaded driver makes the clear slow and dependent on its load.

**Fix.** No delay line: the three gates of the reset path are the delay, sized so that
the clear reaches the latches 171 ps after the second side sets at tt (240 ps slow, 124
ps fast, same deck, final sizes). Both outputs are then on for 276 ps at tt (tb_pfd),
and the dead zone reads -0.7 ps.
