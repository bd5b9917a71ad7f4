* out_buf: forwarded-clock output buffer, tank to 200 fF a side.
*   Three nMOS CML stages, DC-coupled: a small input stage on the tank (the tank's DC is
*   vdd, so the first tail keeps its headroom and each tank side sees only a 3.5 um
*   gate), a second pre-driver stage, and the driver into 200 fF a side; rppd loads to
*   vdd. The stages taper ~2.5-6x in width; each load pole sits near 7-10 GHz, and the
*   stages' gain at 8 GHz is what carries the swing through. All tails mirror I_R (ibias
*   sinks it into XMD), so every swing I * R follows only the supply.
*   en low pulls ibias to vss (XMPD takes the bias leg's current): every tail is off and
*   both outputs sit at vdd through their loads.
.subckt out_buf vdd vss inp inn outp outn ibias en

* enable
XMIP enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u        $ logic inverter for the pull-down
XMIN enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPD ibias enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ en low: takes I_R to vss (~10 mV), every tail off

* tail mirror: unit finger 4 um / 0.5 um carries I_R at the diode's Vds (~0.5 V); the tails sit
* at Vds ~0.25-0.35 V, where a unit carries ~0.86-0.92 I_R: the unit counts include that
XMD ibias ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u        $ diode: one unit at I_R (~60 uA), Vgs ~0.5 V
XMT1 t1 ibias vss vss sg13_lv_nmos w=72u l=0.5u ng=18 as=14.88p ad=13.68p ps=87.44u pd=78.84u    $ input stage tail: 18 units, ~1.0 mA
XMT2 t2 ibias vss vss sg13_lv_nmos w=220u l=0.5u ng=55 as=42.4p ad=42.4p ps=245.2u pd=245.2u     $ second stage tail: 55 units, ~2.9 mA
XMT3 t3 ibias vss vss sg13_lv_nmos w=440u l=0.5u ng=110 as=84.8p ad=83.6p ps=490.4u pd=481.8u    $ driver tail: 110 units, ~5.7 mA
Cw_ib ibias vss 5f                                                                                $ wire estimate: mirror gate line under the tails, ~40 um

* input stage: the tank's only load
XMIA am inp t1 vss sg13_lv_nmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u        $ 3.5 um: ~9 fF on each tank side; 0.3 mA/um when steered
XMIB ap inn t1 vss sg13_lv_nmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u        $ matched to XMIA
XR1P vdd ap vss rppd w=3u l=5.07u                                                              $ 450 Ohm: 0.45 V (DC) swing into the second stage's 20 um gates
XR1N vdd am vss rppd w=3u l=5.07u                                                              $ matched to XR1P
Cw_inp inp vss 2f                                                                              $ wire estimate: tank tap to the input pair, ~15 um
Cw_inn inn vss 2f                                                                              $ wire estimate: tank tap to the input pair, ~15 um
Cw_ap ap vss 2f                                                                                $ wire estimate: first to second stage, ~15 um
Cw_am am vss 2f                                                                                $ wire estimate: first to second stage, ~15 um

* second stage
XMBA bm ap t2 vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u          $ pair: ~0.15 mA/um a side at rest, 2.5-6x the input pair
XMBB bp am t2 vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u          $ matched to XMBA
XR2P vdd bp vss rppd w=8u l=5.8u                                                               $ 193 Ohm: 0.56 V (DC) swing; pole ~9 GHz on the driver's 48 um gates
XR2N vdd bm vss rppd w=8u l=5.8u                                                               $ matched to XR2P
Cw_bp bp vss 3f                                                                                $ wire estimate: second stage to driver gates, ~25 um
Cw_bm bm vss 3f                                                                                $ wire estimate: second stage to driver gates, ~25 um

* driver
XMOA outn bp t3 vss sg13_lv_nmos w=48u l=0.13u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u    $ output pair: steers 5.8 mA; 2.4x the second pair
XMOB outp bm t3 vss sg13_lv_nmos w=48u l=0.13u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u    $ matched to XMOA
XR3P vdd outp vss rppd w=16u l=5u                                                              $ 83 Ohm: 0.48 V (DC) swing a side; pole ~7 GHz with 200 fF and the drains
XR3N vdd outn vss rppd w=16u l=5u                                                              $ matched to XR3P
Cw_op outp vss 5f                                                                              $ wire estimate: driver to the output pad route start
Cw_on outn vss 5f                                                                              $ wire estimate: driver to the output pad route start
.ends out_buf
