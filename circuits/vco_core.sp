* vco_core: the active part of the Coquel LC oscillator (the coil and the band bank are
*   their own cells; all three share the tank nodes outp/outn, the coil's centre tap at vdd).
*   - nMOS cross-coupled pair on a plain nMOS tail. The tail mirrors I_R (ibias sinks
*     ~60 uA into XMD) by 73: ~4.3 mA at tt, ~3.5 mA at slow, ~5.25 mA at fast.
*   - Fixed MIM (XCM1, XCM2): the high-Q fixed resonator, the largest single part of the
*     tank's capacitance (~44 % at tt, code 8; the 55 % planned is not reached).
*   - Fine tuning: inversion-mode pMOS varactors, AC-coupled on both terminals. The well
*     and S/D of each device take one tank side through a cmim and sit at a bias vb from
*     the replica; its gate takes the other tank side through a cmim and sits at vctrl
*     through an rppd. Each device thus sees ~75 % of the differential swing, which
*     spreads its large-signal C-V step over the whole control window and keeps Kvco
*     flat; the step sits at vctrl = vb - |Vgs| of the replica's follower.
*   - Replica: an rppd divider makes vdd/2 -/+ ~70 mV (ta, tb); a pMOS source follower
*     on each adds |Vgs| ~0.4 V of a device of the varactor's length, so vb = vdd/2 +
*     |Vtp| and the transition stays near mid-rail at every corner. The two bias levels
*     stagger the two varactor segments by ~0.1 V, which flattens Kvco further.
*   - Higher vctrl: less inversion, less capacitance, higher frequency.
*   - en low: XMOFF pulls the tail gate to vss (tail off, tank at vdd through the coil).
*   - All MOS on the kit's standard model: its RF model (rfmode=1, NQS) gives the varactor
*     a Q of ~10-25 and was used to choose L = 0.2 um, but doubles the simulation time.
.subckt vco_core vdd vss outp outn vctrl ibias en

* cross-coupled pair
XM1 outp outn tail vss sg13_lv_nmos w=32u l=0.13u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u   $ 32 um: gm ~10 mS at slow, enough to start band 15 at slow (the worst loss); each um adds ~1.8 fF across the tank
XM2 outn outp tail vss sg13_lv_nmos w=32u l=0.13u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u   $ matched to XM1

* tail: 73 units of 2 um / 0.3 um mirrored from one unit
XMD ibias ibias vss vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                $ diode: one unit at I_R
XMT tail gt vss vss sg13_lv_nmos w=146u l=0.3u ng=73 as=28.04p ad=28.04p ps=176u pd=176u                   $ tail: 73 units, ~4.3 mA; L = 0.3 um for output resistance at ~0.4 V of drain
XRF ibias gt vss rppd w=0.5u l=4u                                                                           $ ~2.2 kOhm: with XCF and the tail gate (~0.75 pF), a pole at ~100 MHz on the bias line
XCF gt vss cap_cmim w=10u l=10u                                                                             $ 0.15 pF on the tail gate: keeps the 2nd-harmonic ripple of the tail node off the mirror
Cw_gt gt vss 3f                                                                                             $ wire estimate: mirror gate line under the tail, ~25 um

* enable: en low ties the tail gate to vss
XMIP enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u                  $ logic inverter for XMOFF
XMIN enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMOFF gt enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                   $ pulls the tail gate to vss; I_R then flows through XRF (ibias ~0.13 V)

* fixed resonator capacitance: two cmim in anti-parallel (each plate sees both sides alike)
XCM1 outp outn cap_cmim w=8.6u l=8.6u            $ fixed MIM, half of 0.225 pF; with XCM2 sets 7.84 GHz between bands 7 and 8
XCM2 outn outp cap_cmim w=8.6u l=8.6u            $ fixed MIM, other half
Cwp outp vss 5f                                  $ wire estimate: tank net inside the core (pair, MIM, varactor), ~50 um a side
Cwn outn vss 5f                                  $ wire estimate: tank net inside the core, ~50 um a side

* replica: vdd/2 -/+ ~70 mV, plus |Vgs| of a varactor-length pMOS
XRD1 vdd tb vss rppd w=0.5u l=40u                $ divider top, ~20.5 kOhm (26 uA through the divider)
XRD2 tb ta vss rppd w=0.5u l=10u                 $ ~5.2 kOhm: tb - ta ~ 0.11 vdd, the segments' stagger
XRD3 ta vss vss rppd w=0.5u l=40u                $ divider bottom, matched to XRD1
XRSA vdd vba vss rppd w=0.5u l=20u               $ ~10 kOhm pull-up: ~20 uA in XMFA
XMFA vss ta vba vba sg13_lv_pmos w=10u l=0.2u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u   $ follower: vba = ta + |Vgs| at ~2 uA/um, ~the varactor's large-signal transition
XRSB vdd vbb vss rppd w=0.5u l=20u               $ pull-up for XMFB, matched to XRSA
XMFB vss tb vbb vbb sg13_lv_pmos w=10u l=0.2u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u   $ follower for the upper segment, matched to XMFA

* varactor gate nodes: one tank side each, DC at vctrl
XCGP outp gp cap_cmim w=13u l=13u                $ ~0.25 pF coupling: several times the gates; small enough for a gate node that follows vctrl in ~1 ns
XCGN outn gn cap_cmim w=13u l=13u                $ matched to XCGP
XRGP vctrl gp vss rppd w=0.5u l=4.6u             $ ~2.5 kOhm: gate DC from vctrl; 2.5 kOhm * 0.32 pF = 0.8 ns, far above the loop's time scale; a few % of the tank loss
XRGN vctrl gn vss rppd w=0.5u l=4.6u             $ matched to XRGP

* varactor segment a (bias vba)
XCAP outp sap cap_cmim w=14u l=14u               $ ~0.3 pF coupling of the well/S/D node
XCAN outn san cap_cmim w=14u l=14u               $ matched to XCAP
XRAP vba sap vss rppd w=0.5u l=9.5u              $ ~5 kOhm: bias of the well/S/D node
XRAN vba san vss rppd w=0.5u l=9.5u              $ matched to XRAP
XVAP sap gn sap sap sg13_lv_pmos w=22u l=0.2u ng=11 as=4.48p ad=4.48p ps=28.48u pd=28.48u   $ varactor: L = 0.2 um keeps Q ~10-25 at 8 GHz on the RF model with a C ratio ~2; 22 um for >= 1.1 steps of reach
XVAN san gp san san sg13_lv_pmos w=22u l=0.2u ng=11 as=4.48p ad=4.48p ps=28.48u pd=28.48u   $ matched to XVAP

* varactor segment b (bias vbb, ~0.1 V above vba)
XCBP outp sbp cap_cmim w=14u l=14u               $ coupling, as segment a
XCBN outn sbn cap_cmim w=14u l=14u               $ matched to XCBP
XRBP vbb sbp vss rppd w=0.5u l=9.5u              $ bias of the well/S/D node
XRBN vbb sbn vss rppd w=0.5u l=9.5u              $ matched to XRBP
XVBP sbp gn sbp sbp sg13_lv_pmos w=22u l=0.2u ng=11 as=4.48p ad=4.48p ps=28.48u pd=28.48u   $ varactor, as segment a
XVBN sbn gp sbn sbn sg13_lv_pmos w=22u l=0.2u ng=11 as=4.48p ad=4.48p ps=28.48u pd=28.48u   $ matched to XVBP
.ends vco_core
