* Coquel charge pump
* icp_units sets Icp0 in units of I_R and leg_scale the weight of the b1-b3 legs. XMPS,
* XMPC and the up switches carry the sum: check the droop at the window's top (tb_cp)
* whenever either is raised.
.subckt cp vdd vss up upb dn dnb out iref b1 b2 b3 hold vmid icp_units=5 leg_scale=0.5

* bias from iref
XMN0 iref iref vss vss sg13_lv_nmos w=15u l=0.5u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u    $ I_R diode; the unit of every nMOS mirror here (L = 0.5 u)
XMNL1 nl0 iref vss vss sg13_lv_nmos l=0.5u ng=2 w={8.1u*icp_units/6} as={2.754p*icp_units/6} ad={1.539p*icp_units/6} ps={16.2u*icp_units/6+1.36u} pd={8.1u*icp_units/6+0.76u}    $ sets Icp0: icp_units x I_R through the pMOS reference (6: 360 uA)
XMNLC vgpm ncb nl0 vss sg13_lv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u    $ cascode: holds XMNL1 at XMN0's Vds (the kit's nMOS output conductance is high); L = 0.5 u
XMPLX ncb vcp vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u    $ ~25 uA into the stack below; a leg of XMPW, not of vgpm, so there is no zero-current state
XMNX ncb ncb n0r vss sg13_lv_nmos w=8.5u l=0.5u ng=2 as=2.89p ad=1.615p ps=18.36u pd=9.26u    $ diode at XMNLC's density: ncb = Viref + Vgs(XMNLC)
XMN0R n0r n0r vss vss sg13_lv_nmos w=5.5u l=0.5u ng=1 as=1.87p ad=1.87p ps=11.68u pd=11.68u    $ replica of XMN0 at its density (4 uA/um)
XMPD pd2 vgpm vdd vdd sg13_lv_pmos w=12.5u l=0.2u ng=3 as=3p ad=3p ps=18.11u pd=18.11u    $ pMOS reference diode (vgpm, through XMPDC) for XMPS, legs, XMPL3, XMPB0, XMPLX
XMPDC vgpm vcp pd2 vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u    $ wide-swing cascode: XMPD works at XMPS's Vsd (same density as XMPC)
XMNL2 vcp iref vss vss sg13_lv_nmos w=7.5u l=0.5u ng=2 as=2.55p ad=1.425p ps=16.36u pd=8.26u    $ ~30 uA into the pMOS cascode-bias diode
XMPW vcp vcp vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u    $ narrow diode: sets vcp, so XMPC stays saturated at the window's top with every leg on
XMPL3 vcn vgpm vdd vdd sg13_lv_pmos w=7u l=0.2u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u    $ ~20 uA into the nMOS cascode-bias diode
XMNW vcn vcn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ narrow diode: vcn ~0.7 V, leaves ~0.17 V across XMNS
XMPB0 ibo vgpm vdd vdd sg13_lv_pmos w=16u l=0.2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u    $ ~50-55 uA (I_R) into the ota's bias diode
XCBP vcp vdd cap_cmim w=20u l=20u                                                                    $ 0.6 pF: holds the cascode gate against the switching edges
XCBN vcn vss cap_cmim w=20u l=20u                                                                    $ 0.6 pF: likewise for the nMOS cascode gate

* pMOS side: sets Icp
XMPS ps vgpm vdd vdd sg13_lv_pmos w=150u l=0.2u ng=30 as=30p ad=28.5p ps=172u pd=161.4u    $ mirrors the reference: icp_units x I_R; wide for a low Vdsat (window top = vdd - 0.3 V)
XMPL_1 ps pg1 vdd vdd sg13_lv_pmos l=0.2u ng=2 w={11.4u*leg_scale} as={3.876p*leg_scale} ad={2.166p*leg_scale} ps={22.8u*leg_scale+1.36u} pd={11.4u*leg_scale+0.76u}    $ b1 leg: 0.066 Icp0 at leg_scale = 1
XMPG_1 pg1 b1 vgpm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ b1 high: leg gate to vgpm (pass)
XMPU_1 pg1 b1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ b1 low: leg gate to vdd (off)
XMPL_2 ps pg2 vdd vdd sg13_lv_pmos l=0.2u ng=4 w={23.3u*leg_scale} as={6.1745p*leg_scale} ad={4.427p*leg_scale} ps={34.95u*leg_scale+2.12u} pd={23.3u*leg_scale+1.52u}    $ b2 leg: 0.135 Icp0 at leg_scale = 1
XMPG_2 pg2 b2 vgpm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ b2 pass
XMPU_2 pg2 b2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ b2 off
XMPL_3 ps pg3 vdd vdd sg13_lv_pmos l=0.2u ng=10 w={48.3u*leg_scale} as={10.626p*leg_scale} ad={9.177p*leg_scale} ps={57.96u*leg_scale+4.4u} pd={48.3u*leg_scale+3.8u}    $ b3 leg: 0.28 Icp0 at leg_scale = 1
XMPG_3 pg3 b3 vgpm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ b3 pass
XMPU_3 pg3 b3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ b3 off
XMPC pc vcp ps vdd sg13_lv_pmos w=360u l=0.13u ng=72 as=69.9p ad=68.4p ps=398u pd=387.4u    $ cascode, wide for a low Vdsat with every leg on at the window's top
XMPO out gpo pc vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u    $ up switch, straight to out; 30 um for ~40-50 mV of drop at the window's top, and its edge charge sets the static offset
XMPX dump gpx pc vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u    $ steers the up current to the dump node; matched to XMPO

* nMOS side: half fixed, half trim
XMNS ns iref vss vss sg13_lv_nmos l=0.5u ng=11 w={53u*icp_units/6} as={10.793p*icp_units/6} ad={10.793p*icp_units/6} ps={57.818u*icp_units/6+4.48u} pd={57.818u*icp_units/6+4.48u}    $ fixed half of the dn current, follows icp_units
XMNL_1 nl1 iref vss vss sg13_lv_nmos l=0.5u ng=2 w={8.05u*icp_units*leg_scale/6} as={2.737p*icp_units*leg_scale/6} ad={1.5295p*icp_units*leg_scale/6} ps={16.1u*icp_units*leg_scale/6+1.36u} pd={8.05u*icp_units*leg_scale/6+0.76u}    $ dn side of the b1 leg: follows icp_units and leg_scale
XMNE_1 ns b1 nl1 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ b1 drain switch (a drain switch leaves the leg's Vgs alone)
XMNL_2 nl2 iref vss vss sg13_lv_nmos l=0.5u ng=3 w={16.4u*icp_units*leg_scale/6} as={3.936p*icp_units*leg_scale/6} ad={3.936p*icp_units*leg_scale/6} ps={21.867u*icp_units*leg_scale/6+1.44u} pd={21.867u*icp_units*leg_scale/6+1.44u}    $ dn side of the b2 leg
XMNE_2 ns b2 nl2 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u    $ b2 drain switch
XMNL_3 nl3 iref vss vss sg13_lv_nmos l=0.5u ng=7 w={34.2u*icp_units*leg_scale/6} as={7.2309p*icp_units*leg_scale/6} ad={7.2309p*icp_units*leg_scale/6} ps={39.086u*icp_units*leg_scale/6+2.96u} pd={39.086u*icp_units*leg_scale/6+2.96u}    $ dn side of the b3 leg
XMNE_3 ns b3 nl3 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u    $ b3 drain switch
XMNT ns vtr vss vss sg13_lv_nmos l=0.5u ng=1 w={7u*icp_units/6} as={2.38p*icp_units/6} ad={2.38p*icp_units/6} ps={14u*icp_units/6+0.68u} pd={14u*icp_units/6+0.68u}    $ trim half of the dn current, follows icp_units
XMNC nc vcn ns vss sg13_lv_nmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u    $ cascode, wide: ~0.15 V of Vdsat (window bottom = 0.3 V)
XMNO out gno nc vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u    $ dn switch, straight to out: no series hold gate, so out and dump paths match
XMND dump gnx nc vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u    $ steers the dn current to the dump node; matched to XMNO (16 um: turns on within the up switch's time)

* switch gate drivers: hold acts here, not in series with out. Each switch gate has its own
* gate of the same strength, so the four switch edges keep their timing; every pfd output
* sees ~20 um of gate (10 + 10 on up/upb, 4 + 16 on dn/dnb).
XDPO1 gpo up spo vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u    $ gpo = NAND(up, holdb): XMPO on while up is high and hold low; 10 um drives the switch gate fast beside the pulses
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
XCC z vss cap_cmim w=56u l=56u                                                                       $ Cc 4.7 pF: zero ~5 MHz, below the 10-92 MHz crossover
XCD dump vss cap_cmim w=56u l=56u                                                                    $ Cd 4.7 pF: the dump node's hold; with Rz sets the crossover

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
