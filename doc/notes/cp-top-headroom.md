# cp: the up current drooped 6.8 % at the window's top with every leg on

**Run.** tb_cp at the fast-hot crossing at low supply (ff, 1.14 V, 125 C, passives bcs),
schematic, with every leg on (b1-b3 high).

**What it showed.** Iup fell by 6.8 % from vctrl = vdd/2 to vdd - 0.3 V, against 5 % at
most. At code 0 the same sweep stayed within 3.5 %.

**Cause.** At the window's top the up path has 0.3 V for the source XMPS, the cascode XMPC
and the switch XMPO. An operating point at that corner with every leg on (547 uA) gave
113 mV across XMPS, 92 mV across XMPC and 68 mV across the 22 um switch. With its gate
at vcp = vdd - 0.49 V, XMPC needed more than 92 mV and was in triode.

**Fix.** The switch drop and the cascode's overdrive were cut, and vcp was raised by the
same amount:

- XMPO and XMPX 30 um (from 22 um), which takes 20 mV off the switch;
- XMPC 360 um (from 160 um), and its reference cascode XMPDC 30 um to keep the density;
- the vcp diode XMPW and its leg XMPLX 3.2 um (from 1.6 um).

The same operating point then gives 118, 114 and 39 mV across the three (with 40 um
switches; 30 um were kept because wider switches pull the static offset at the window's
top negative, see "cp: the static offset spread past 5 ps with the static pfd and the
wider up switches"). tb_cp with every leg on then gives -4.57 % at ff_hot, -4.81 % at
ss_cold, -4.84 % at tt and -4.97 % at fast, but -5.20 % at slow and -5.10 % at ss_bcs
(both ss, 1.14 V, 125 C), which still miss by up to 0.2 %. Not fixed further: the next
step is a wider XMPS (its Vsd is ~0.1 V there) with XMPD scaled alike. The figures at
every corner that was run, and with the total current raised by 30 %, are on the pump's
design page.

**Status.** This change is not in the design yet: with the dynamic pfd the wider up switches raise the static offset, and with the static pfd the model disagrees with the transistor loop by more than 20 % at slow (review table, L-4 and L-5). A wider source with the 22 um switches is in "cp: a wider source cut the fast-hot droop but not the slow one".
