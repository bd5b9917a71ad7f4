# bias: output legs losing current at the top of the compliance window

**Run.** tb_bias at tt (schematic), with the reference leg and the six output legs at
24 um / 1 um.

**What it showed.** An output held at vdd - 0.3 V gave 3.5 % less than I_R; at 0.35 V it
gave 1.4 % more.

**Cause.** Channel-length modulation. The reference leg works at a drain of vdd/2
(Vsd 0.6 V), while an output at vdd - 0.3 V has only 0.3 V of Vsd.

**Fix.** All seven legs are now 32 um / 1.5 um, with the same Vsd(sat) (~0.15 V). The
worst over tt, slow, fast and the crossings is -3.1 % / +1.2 % (tb_bias fast and
ff_hot_lowv).
