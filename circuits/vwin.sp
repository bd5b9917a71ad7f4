* vwin: control-window comparators.
*   vlo high when vctrl < ~vdd/4 (0.3 V at 1.2 V); vhi high when vctrl > ~3 vdd/4 (vdd - 0.3 V).
* Thresholds from an rppd ladder on the supply (4 equal units), so they are a ratio of the
* supply and move only with it (+-15 mV over 1.14-1.26 V). Each comparator is a five-
* transistor differential stage with an rppd tail (no bias pin), a skewed output inverter
* for CMOS levels and two devices of inward hysteresis (vlo releases ~8 mV above its
* threshold, vhi ~5 mV below its own). vctrl sees gates only.
.subckt vwin vdd vss vctrl vlo vhi

* threshold ladder: 4 x ~50 kOhm, ~6 uA from the supply
XRL1 vss tlo vss rppd w=0.5u l=97u           $ vss to vdd/4: bottom unit
XRL2 tlo tmid vss rppd w=0.5u l=97u          $ vdd/4 to vdd/2
XRL3 tmid thi vss rppd w=0.5u l=97u          $ vdd/2 to 3vdd/4
XRL4 thi vdd vss rppd w=0.5u l=97u           $ 3vdd/4 to vdd: top unit

* low comparator: pMOS pair (input common mode ~0.3 V), nMOS mirror load
XRTL vdd sl vss rppd w=0.5u l=194u           $ tail ~4 uA: (vdd - 0.3 - Vsg) / 100 kOhm
XMLA al vctrl sl vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ pair: long L for low offset
XMLB bl tlo sl vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ pair, reference side
XMLC al al vss vss sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u      $ mirror diode on the vctrl side
XMLD bl al vss vss sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u      $ mirror output: bl low when vctrl < tlo
XMLH hl al vss vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ hysteresis leg, 0.05 of the mirror: ~8 mV
XMLS bl vlo hl vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ hysteresis switch: on while vlo is high
XMLP vlo bl vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ inverter, weak pMOS: bl high is only ~0.75 V
XMLN vlo bl vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ inverter, strong nMOS: trip well below 0.75 V

* high comparator: nMOS pair (input common mode ~vdd - 0.3 V), pMOS mirror load
XRTH sh vss vss rppd w=0.5u l=194u           $ tail ~4 uA: (vdd - 0.3 - Vgs) / 100 kOhm
XMHA ah vctrl sh vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ pair: long L for low offset
XMHB bh thi sh vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ pair, reference side
XMHC bh bh vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ mirror diode on the reference side
XMHD ah bh vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ mirror output: ah low when vctrl > thi
XMHH hh thi sh vss sg13_lv_nmos w=0.2u l=1u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u    $ hysteresis leg, 0.1 of the pair: ~5 mV
XMHS ah vhi hh vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ hysteresis switch: on while vhi is high
XMHP vhi ah vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ inverter, strong pMOS: ah low is only ~0.45 V
XMHN vhi ah vss vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ inverter, weak nMOS: trip well above 0.45 V
.ends vwin
