* cp: the Coquel charge pump. Current-steering and cascoded, with the ota as a replica
* amplifier: the current of each side is steered either to out or to a dump node, and
* the dump node is held at vctrl (out) by the loop below, so that every source sees the
* same drain voltage whichever way it is steered.
* Ports: vdd vss up upb dn dnb out iref b1 b2 b3 hold vmid
*   up/upb, dn/dnb  complementary CMOS pairs from the pfd (up high: source into out;
*                   dn high: sink from out)
*   iref            sinks I_R (~60 uA) into the diode XMN0
*   b1 b2 b3        band bits: Icp = Icp0 (1 + 0.02 b1 + 0.04 b2 + 0.084 b3), Icp0 ~300 uA
*   hold            high: both out switches are held off at their gates (gpo high, gno
*                   low), so the pump puts no charge either way into out, and a
*                   transmission gate ties out to vmid; low: normal. With the pfd in reset
*                   (as it is whenever hold is high) both currents keep flowing into the
*                   dump node, so the replica loop stays settled for the wake.
* Icp is set by the pMOS side: 5 I_R through XMNL1 -> XMPD -> XMPS (+ legs b1-b3); XMNL1
* works at XMN0's Vds (cascode XMNLC, biased by the replica stack XMNX/XMN0R) and XMPD at
* XMPS's Vsd (wide-swing cascode XMPDC), so that the ratio holds over the corners.
* The nMOS side is half fixed (XMNS and its legs, mirrored from iref) and half trim (XMNT,
* gate vtr). Replica loop: the ota compares dump with out and drives vtr; at DC no current
* leaves the dump node, so Iup = Idn there, at dump = out. A single-sided pulse moves the
* dump node (Icp * t / 4.7 pF) and, through the loop's proportional path (Rz), the trim
* current: in lock up and dn overlap and the dump node stays quiet.
* Static offset in lock: nothing sits in series with the out switches (hold acts at their
* gates through the drivers XDPO/XDNO, and the always-on drivers XDPX/XDNX are built alike),
* so the charge the switches' edges put into out is balanced by the sizes of XMPO and XMNO;
* the pfd + pump offset is within 4.8 ps over codes 0, 8, 15 and the window at tt, slow and
* fast (tb_cp_offset).
* Loop: integrator at the dump node (XCD) times the ota into Rz + Cc (zero ~1/(Rz Cc)).
* Between pulses at code 0 the crossover is 32-59 MHz at tt, 15-25 MHz at slow and
* 63-117 MHz at fast, with a phase margin of 61.9-82.6 deg over those corners and the
* control window, least at mid-rail (benches/loops.py --local CORNER, 2026-12-23,
* schematic: double injection at the ota's input). At slow the crossover sits just above
* the PLL's bandwidth.
* Supply current ~0.62 mA at code 0 (tb_cp, tt), the ota included, I_R (drawn by the bias
* block) not.
.subckt cp vdd vss up upb dn dnb out iref b1 b2 b3 hold vmid

* bias from iref
XMN0 iref iref vss vss sg13_lv_nmos w=15u l=0.5u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u    $ I_R diode; the unit of every nMOS mirror here (L = 0.5 u)
XMNL1 nl0 iref vss vss sg13_lv_nmos w=8.1u l=0.5u ng=2 as=2.754p ad=1.539p ps=17.56u pd=8.86u    $ feeds the pMOS reference: ~30 uA, which XMPS mirrors 10 to 1 into Icp0
XMNLC vgpm ncb nl0 vss sg13_lv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u    $ cascode: holds XMNL1 at XMN0's Vds (the kit's nMOS output conductance is high); L = 0.5 u
XMPLX ncb vcp vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u    $ ~25 uA into the stack below; a leg of XMPW, not of vgpm, so there is no zero-current state
XMNX ncb ncb n0r vss sg13_lv_nmos w=8.5u l=0.5u ng=2 as=2.89p ad=1.615p ps=18.36u pd=9.26u    $ diode at XMNLC's density: ncb = Viref + Vgs(XMNLC)
XMN0R n0r n0r vss vss sg13_lv_nmos w=5.5u l=0.5u ng=1 as=1.87p ad=1.87p ps=11.68u pd=11.68u    $ replica of XMN0 at its density (4 uA/um)
XMPD pd2 vgpm vdd vdd sg13_lv_pmos w=12.5u l=0.2u ng=3 as=3p ad=3p ps=18.11u pd=18.11u    $ pMOS reference diode (vgpm, through XMPDC) for XMPS, legs, XMPL3, XMPB0, XMPLX
XMPDC vgpm vcp pd2 vdd sg13_lv_pmos w=13.8u l=0.13u ng=3 as=3.312p ad=3.312p ps=19.84u pd=19.84u    $ wide-swing cascode: XMPD works at XMPS's Vsd (same density as XMPC)
XMNL2 vcp iref vss vss sg13_lv_nmos w=7.5u l=0.5u ng=2 as=2.55p ad=1.425p ps=16.36u pd=8.26u    $ ~30 uA into the pMOS cascode-bias diode
XMPW vcp vcp vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u    $ narrow diode: vcp = vdd - ~0.6 V, leaves ~0.13 V across XMPS
XMPL3 vcn vgpm vdd vdd sg13_lv_pmos w=7u l=0.2u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u    $ ~20 uA into the nMOS cascode-bias diode
XMNW vcn vcn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ narrow diode: vcn ~0.7 V, leaves ~0.17 V across XMNS
XMPB0 ibo vgpm vdd vdd sg13_lv_pmos w=16u l=0.2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u    $ ~50-55 uA (I_R) into the ota's bias diode
XCBP vcp vdd cap_cmim w=20u l=20u                                                                    $ 0.6 pF: holds the cascode gate against the switching edges
XCBN vcn vss cap_cmim w=20u l=20u                                                                    $ 0.6 pF: likewise for the nMOS cascode gate

* pMOS side: sets Icp
XMPS ps vgpm vdd vdd sg13_lv_pmos w=125u l=0.2u ng=25 as=24.5p ad=24.5p ps=139.8u pd=139.8u    $ 5 I_R = 300 uA, which centres the loop on the measured Kvco; wide for a low Vdsat (window top = vdd - 0.3 V)
XMPL_1 ps pg1 vdd vdd sg13_lv_pmos w=2.85u l=0.2u ng=1 as=0.969p ad=0.969p ps=6.38u pd=6.38u    $ b1 leg: 0.02 Icp0; the legs only offset the fall of Kvco with the code, which is smallest at slow
XMPG_1 pg1 b1 vgpm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ b1 high: leg gate to vgpm (pass)
XMPU_1 pg1 b1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ b1 low: leg gate to vdd (off)
XMPL_2 ps pg2 vdd vdd sg13_lv_pmos w=5.83u l=0.2u ng=1 as=1.982p ad=1.982p ps=12.34u pd=12.34u    $ b2 leg: 0.04 Icp0
XMPG_2 pg2 b2 vgpm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ b2 pass
XMPU_2 pg2 b2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ b2 off
XMPL_3 ps pg3 vdd vdd sg13_lv_pmos w=12.1u l=0.2u ng=2 as=4.114p ad=2.299p ps=25.56u pd=12.86u    $ b3 leg: 0.084 Icp0
XMPG_3 pg3 b3 vgpm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ b3 pass
XMPU_3 pg3 b3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ b3 off
XMPC pc vcp ps vdd sg13_lv_pmos w=160u l=0.13u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u    $ cascode, wide for a low Vdsat at the largest Icp, ~360 uA with every leg on
XMPO out gpo pc vdd sg13_lv_pmos w=22u l=0.13u ng=4 as=5.83p ad=4.18p ps=35.12u pd=23.52u    $ up switch, straight to out (no series device): the out and dump paths see the same devices
XMPX dump gpx pc vdd sg13_lv_pmos w=22u l=0.13u ng=4 as=5.83p ad=4.18p ps=35.12u pd=23.52u    $ steers the up current to the dump node; matched to XMPO (22 um: the width whose channel charge balanced the dn side's in lock)

* nMOS side: half fixed, half trim
XMNS ns iref vss vss sg13_lv_nmos w=44.2u l=0.5u ng=9 as=9.135p ad=9.135p ps=52.83u pd=52.83u    $ ~0.5 Icp0 from iref (the trim makes up the rest); scaled with XMPS so vtr keeps its bias
XMNL_1 nl1 iref vss vss sg13_lv_nmos w=2.01u l=0.5u ng=1 as=0.6834p ad=0.6834p ps=4.7u pd=4.7u    $ b1 leg, sized like its pMOS leg: the trim current does not change with the code
XMNE_1 ns b1 nl1 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ b1 drain switch (a drain switch leaves the leg's Vgs alone)
XMNL_2 nl2 iref vss vss sg13_lv_nmos w=4.1u l=0.5u ng=1 as=1.394p ad=1.394p ps=8.88u pd=8.88u    $ b2 leg
XMNE_2 ns b2 nl2 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u    $ b2 drain switch
XMNL_3 nl3 iref vss vss sg13_lv_nmos w=8.55u l=0.5u ng=2 as=2.907p ad=1.625p ps=18.46u pd=9.31u    $ b3 leg
XMNE_3 ns b3 nl3 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u    $ b3 drain switch
XMNT ns vtr vss vss sg13_lv_nmos w=5.83u l=0.5u ng=1 as=1.982p ad=1.982p ps=12.34u pd=12.34u    $ trim, ~150 uA: a large share keeps vtr within ~0.1 V over the window
XMNC nc vcn ns vss sg13_lv_nmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u    $ cascode, wide: ~0.15 V of Vdsat (window bottom = 0.3 V)
XMNO out gno nc vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u    $ dn switch, straight to out: no series hold gate, so out and dump paths match
XMND dump gnx nc vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u    $ steers the dn current to the dump node; matched to XMNO (16 um: turns on within the up switch's time)

* switch gate drivers: hold acts here, not in series with out. Each switch gate has its own
* gate of the same strength, so the four switch edges keep their timing; every pfd output
* sees ~20 um of gate (10 + 10 on up/upb, 4 + 16 on dn/dnb).
XDPO1 gpo up spo vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u    $ gpo = NAND(up, holdb): XMPO on while up is high and hold low; 10 um drives the 22 um switch gate (~30 fF) fast beside the ~250 ps pulses
XDPO2 spo holdb vss vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u    $ series nMOS of the NAND: hold high keeps XMPO off
XDPO3 gpo up vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u    $ NAND pull-up from up
XDPO4 gpo holdb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u    $ NAND pull-up from holdb (hold high: gpo high)
XDPX1 gpx upb spx vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u    $ gpx = NOT upb, built like the NAND above so both switch gates move alike
XDPX2 spx vdd vss vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u    $ always-on series device: the same pull-down stack as gpo's
XDPX3 gpx upb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u    $ pull-up, as XDPO3
XDNO1 gno dnb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ gno = NOR(dnb, hold): XMNO on while dn is high and hold low
XDNO2 gno hold vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ hold high: gno low, XMNO off
XDNO3 gno dnb sno vdd sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u    $ series pMOS of the NOR, 4 x the nMOS for a like edge through the stack
XDNO4 sno hold vdd vdd sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u    $ series pMOS from hold
XDNX1 gnx dn vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ gnx = NOT dn, built like the NOR above
XDNX3 gnx dn snx vdd sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u    $ pull-up, as XDNO3
XDNX4 snx vss vdd vdd sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u    $ always-on series device: the same pull-up stack as gno's

* replica loop
XA vdd vss dump out vtr ibo ota                                                                      $ dump above out -> vtr up -> more trim current out of dump
XRZ vtr z vss rppd w=1u l=26u                                                                        $ Rz ~6.8 kOhm: the loop's zero with Cc
XCC z vss cap_cmim w=56u l=56u                                                                       $ Cc 4.7 pF: zero ~5 MHz, below the 15-117 MHz crossover
XCD dump vss cap_cmim w=56u l=56u                                                                    $ Cd 4.7 pF: the dump node's hold; with Rz sets the crossover (32-59 MHz at tt)

* hold
XMIN holdb hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ hold inverter (hold is static: a small inverter drives ~28 um of gate)
XMIP holdb hold vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ its pull-up, 2 x the nMOS
XMTN out hold vmid vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ transmission gate out - vmid, ~1 kOhm: small beside the filter's 10 kOhm
XMTP out holdb vmid vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u    $ pMOS half of that gate: conducts near the top of the window

* wire estimates
Cw_ps ps vss 5f          $ wire estimate: XMPS, legs and cascode, ~40 um
Cw_ns ns vss 5f          $ wire estimate: XMNS, legs, trim and cascode, ~40 um
Cw_dump dump vss 4f      $ wire estimate: dump switches, Cd and the ota input, ~30 um
Cw_vtr vtr vss 2f        $ wire estimate: ota output to the trim gate and Rz
.ends cp
