* ota: the one amplifier of Coquel (the pump's replica amplifier and the bias block's
* V-to-I): a folded-cascode OTA with a complementary input pair.
* Ports: vdd vss inp inn out ibias. ibias sinks the bias current (I_R ~60 uA from the pump,
* ~25 uA from the bias block) into the diode XMB0; every current below scales with it.
* The nMOS pair (top of the input range) and the pMOS pair (bottom) fold into one cascoded
* output branch: the nMOS pair's drains into the top folding nodes a1/a2 (pMOS sources
* XMT1/XMT2, pMOS cascodes XMC1/XMC2), the pMOS pair's drains into the bottom folding nodes
* b1/b2 (an nMOS cascode mirror XMM1/XMM2 with cascodes XMD1/XMD2). Their transconductances
* add, and neither pair's saturation depends on the output level: the pairs' drains sit
* ~0.2 V from the rails whatever out does, so the gain holds over the whole window
* (vcm 0.3 V to vdd - 0.3 V) with out anywhere in ~0.45-0.85 V.
* out rises when inp rises. Open-loop gain ~37.5-49 dB over the window and the corners with
* out at 0.6 V (tb_ota); the dominant pole is the user's load (~45-75 MHz unity gain into
* 1 pF). Input offset of the schematic (out at 0.6 V): <= ~2.3 mV over the window.
* Supply current ~165 uA beside I_R at I_R = 60 uA: folding sources 2 x 37 uA, the pMOS
* pair's tail 30 uA, bias legs 30 + 15 + 15 uA (the nMOS pair's 30 uA tail is drawn from
* the folding sources, not from vdd on its own).
.subckt ota vdd vss inp inn out ibias
* bias: nMOS reference XMB0; pMOS reference XMB2 (pb); cascode gates vbpc and vbnc
XMB0 ibias ibias vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u             $ diode for I_R; L = 1 um for mirror accuracy
XMB1 pb ibias vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u                 $ half of XMB0: 30 uA into the pMOS reference
XMB2 pb pb vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u                 $ pMOS reference diode; wide for a low Vov
XMB3 vbpc ibias vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u               $ quarter of XMB0: 15 uA into the pMOS cascode-gate diode
XMBP vbpc vbpc vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                $ narrow diode: vbpc ~vdd - 0.7 V, leaves ~0.15-0.2 V across XMT1/XMT2
XMB4 vbnc pb vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u                 $ half of XMB2: 15 uA into the nMOS cascode-gate diode
XMBN vbnc vbnc vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                $ narrow, long diode: vbnc ~0.7 V, leaves ~0.2-0.3 V across XMM1/XMM2
* nMOS pair, tail 30 uA, drains into the top folding nodes
XMTN tn ibias vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u                 $ tail = I_R/2
XMN1 a1 inp tn vss sg13_lv_nmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u                 $ moderate inversion; L = 0.25 um keeps Vtn ~0.3 V (this kit's long nMOS reach ~0.2 V)
XMN2 a2 inn tn vss sg13_lv_nmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u                 $ matched to XMN1
* pMOS pair, tail 30 uA, drains into the bottom folding nodes
XMTP tp pb vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u                 $ tail = I_R/2, as XMB2
XMP1 b1 inp tp vdd sg13_lv_pmos w=8u l=0.25u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u                $ twice the nMOS width for a like gm; L as the nMOS pair
XMP2 b2 inn tp vdd sg13_lv_pmos w=8u l=0.25u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u                $ matched to XMP1
* top: folding sources and pMOS cascodes
XMT1 a1 pb vdd vdd sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u                   $ 1.25 x XMB2 = 37 uA: above the nMOS pair's whole tail, so the cascode never starves
XMT2 a2 pb vdd vdd sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u                   $ matched to XMT1
XMC1 c1 vbpc a1 vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u                $ cascode of the mirror side
XMC2 out vbpc a2 vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u               $ output cascode; L = 0.5 um for output resistance
* bottom: cascode mirror (gates on c1) and nMOS cascodes
XMM1 b1 c1 vss vss sg13_lv_nmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u                   $ mirror input: its gate on c1, the cascode's drain (wide-swing cascode mirror)
XMM2 b2 c1 vss vss sg13_lv_nmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u                   $ mirror output, matched to XMM1
XMD1 c1 vbnc b1 vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u                 $ cascode of the mirror side
XMD2 out vbnc b2 vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u                $ output cascode, matched to XMD1
.ends ota
