* ota: the one amplifier of Coquel (the pump's replica amplifier and the bias block's
* V-to-I), a single-stage OTA with a complementary input pair.
* Ports: vdd vss inp inn out ibias. ibias sinks I_R (~60 uA) into the diode XMB0.
* The nMOS pair works for a common mode above ~0.45 V, the pMOS pair below ~vdd - 0.45 V;
* each drives the one output node through its own current mirror, so their
* transconductances add and the amplifier follows 0.3 V to vdd - 0.3 V at every corner.
* out rises when inp rises. Open-loop gain ~24-26 dB in mid-range and 15-18 dB at
* vcm = vdd - 0.3 V with out at 0.6 V (tb_ota); the dominant pole is the user's load
* (~55 MHz unity gain into 1 pF at tt).
* The nMOS pair stays saturated while out > cm - Vtn, the pMOS pair while out < cm + |Vtp|:
* short pair channels (0.25 um) keep both thresholds high (this kit's long channels have
* ~0.1 V lower Vt), which widens the usable output range.
* Supply current 90 uA beside I_R (two 30 uA tails and a 30 uA bias leg).
.subckt ota vdd vss inp inn out ibias
* bias
XMB0 ibias ibias vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u    $ diode for I_R = 60 uA; wide for a low Vov, L = 1 u for mirror accuracy
XMB1 pb ibias vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ half of XMB0: 30 uA into the pMOS bias diode
XMB2 pb pb vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u    $ pMOS diode for the pMOS tail; wide for a low Vov
* nMOS pair, tail 30 uA
XMTN tn ibias vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ tail = I_R/2 = 30 uA
XMN1 dn1 inp tn vss sg13_lv_nmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ pair in moderate inversion; L = 0.25 u keeps Vtn ~0.3 V (headroom at high cm)
XMN2 out inn tn vss sg13_lv_nmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ matched to XMN1
XMN3 dn1 dn1 vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u    $ pMOS mirror load of the nMOS pair; L = 2 u for output resistance
XMN4 out dn1 vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u    $ mirror output, matched to XMN3
* pMOS pair, tail 30 uA
XMTP tp pb vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u    $ tail = 30 uA, same size as the bias diode XMB2
XMP1 dp1 inp tp vdd sg13_lv_pmos w=8u l=0.25u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u    $ pair, twice the nMOS width for a like gm; L = 0.25 u as the nMOS pair
XMP2 out inn tp vdd sg13_lv_pmos w=8u l=0.25u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u    $ matched to XMP1
XMP3 dp1 dp1 vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ nMOS mirror load of the pMOS pair; L = 2 u for output resistance
XMP4 out dp1 vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ mirror output, matched to XMP3
.ends ota
