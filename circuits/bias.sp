* bias: the R-tracking bias of Coquel.
*   vmid = vdd/2 from an rppd divider, alive whatever en does (standby holds vctrl there).
*   A beta multiplier with start-up biases the ota; the ota forces vmid across R_b, an
*   rppd of the loop-filter resistor's unit and width (2 um, 10 kOhm), through the pMOS
*   XMR, so I_R = vmid / R_b = vdd / (2 R_b), ~60 uA at tt. Six pMOS legs matched to XMR
*   source I_R into the diode-connected nMOS of each user (iref -> cp, ib_vco -> vco_core,
*   ib_div1, ib_div2 -> the div2_cml, ib_c2c -> cml2cmos, ib_buf -> out_buf): Icp * R and
*   every I * R_load follow only the supply.
*   The reference leg XMR works at a drain of vdd/2, in the middle of the outputs'
*   compliance window (0.35 V to vdd - 0.3 V); L = 1.5 um holds the legs within +1/-3 %
*   of I_R over that window.
*   en high starts the beta multiplier (the start-up pulls its pMOS gate down while its
*   nMOS gate is low); en low pulls both beta-multiplier gates and the output legs' gate
*   to their off rails, so every current stops and each output floats to its user's
*   diode level or below.
.subckt bias vdd vss en iref ib_vco ib_div1 ib_div2 ib_c2c ib_buf vmid

* enable inverter
XMIP enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ logic inverter: enb drives small gates only
XMIN enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* mid-rail: two matched rppd, ~20 kOhm each (30 uA; 10 kOhm Thevenin, so the pump's hold
* gate and the 23 pF filter settle with a time constant of ~0.25 us)
XRM1 vdd vmid vss rppd w=0.5u l=38.8u          $ upper half
XRM2 vmid vss vss rppd w=0.5u l=38.8u          $ lower half, matched to XRM1
Cw_vmid vmid vss 10f                           $ wire estimate: to the pump's hold gate, ~80 um

* beta multiplier, ~12 uA a branch at tt (only the ota's bias: its spread does not reach I_R)
XMN1 vn vn vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          $ diode, unit device; L = 2 um for a low Vt spread
XMN2 vp vn rs vss sg13_lv_nmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u          $ K = 4 units: sets I = f(K, Rs)
XRS rs vss vss rppd w=0.5u l=20u                                                                $ Rs ~10 kOhm: ~12 uA a branch at tt (14 uA slow, 11 uA fast)
XMP1 vn vp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u          $ mirror into the diode
XMP2 vp vp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u          $ pMOS diode, matched to XMP1
XMP3 ibo vp vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u        $ 2 x: ~25 uA into the ota's bias diode (under half its rated I_R: enough gain and speed here, less power)

* start-up: su high while en is high and vn is low; XMS then pulls vp down
XMSA sa enb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ enable switch of the weak pull-up
XMSB su vn sa vdd sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u       $ weak pull-up: ~0.1 uA, loses to XMSC once vn is up
XMSC su vn vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u           $ like XMN1: sinks ~10 uA once running, holds su at vss
XMSD su enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ su low while en is low
XMS vp su vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u      $ start-up kick into the pMOS diode

* off state (en low)
XMOP vp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ beta-multiplier pMOS gate to vdd
XMON vn enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ beta-multiplier nMOS gate to vss
XMOG vg en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ output legs' gate to vdd: all I_R legs off

* V-to-I: the ota holds x at vmid; out rises when inp rises, and a higher vg lowers I
Xota vdd vss x vmid vg ibo ota
XRB x vss vss rppd w=2u l=77.02u                                                              $ R_b: unit and width of the loop-filter R, 10 kOhm
XMR x vg vdd vdd sg13_lv_pmos w=32u l=1.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u          $ reference leg, drain at vdd/2; Vsd(sat) ~0.15 V; WL = 48 um2 for matching
XCC vg vdd cap_cmim w=25u l=25u                                                                   $ 0.94 pF: with the legs' gates, the dominant pole of the V-to-I loop (phase margin 69.1-74.1 deg, crossover 27-48 MHz at tt, slow and fast: benches/loops.py, 2026-12-23); also holds Vsg against supply steps

* outputs: each matched to XMR, sourcing I_R into its user's diode-connected nMOS
XMO1 iref vg vdd vdd sg13_lv_pmos w=32u l=1.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u     $ -> cp (pump, 5 I_R inside)
XMO2 ib_vco vg vdd vdd sg13_lv_pmos w=32u l=1.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u   $ -> vco_core tail mirror
XMO3 ib_div1 vg vdd vdd sg13_lv_pmos w=32u l=1.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u  $ -> first div2_cml
XMO4 ib_div2 vg vdd vdd sg13_lv_pmos w=32u l=1.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u  $ -> second div2_cml
XMO5 ib_c2c vg vdd vdd sg13_lv_pmos w=32u l=1.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u   $ -> cml2cmos
XMO6 ib_buf vg vdd vdd sg13_lv_pmos w=32u l=1.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u   $ -> out_buf
Cw_vg vg vdd 15f                                                                              $ wire estimate: gate line along the seven legs, ~120 um
.ends bias
