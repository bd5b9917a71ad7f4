* cells
.subckt vco_core vdd vss outp outn vctrl ibias en
XRG vctrl gc vss rppd w=0.5u l=3.8u        $ gate feed
XRAP vba sap vss rppd w=0.5u l=25u
XRAN vba san vss rppd w=0.5u l=25u
XVAP sap gc sap sap sg13_lv_pmos w=40u l=0.2u ng=20
XVAN san gc san san sg13_lv_pmos w=40u l=0.2u ng=20
XM1 outp outn tail vss sg13_lv_nmos w=36u l=0.13u ng=18
.ends vco_core
.subckt ota vdd vss inp inn out ibias
XM1 out inp vss vss sg13_lv_nmos w=1u l=1u ng=1
.ends ota
.subckt cp vdd vss up upb dn dnb out iref b1 b2 b3 hold vmid
XA vdd vss dump out vtr ibo ota
XMPO out gpo pc vdd sg13_lv_pmos w=22u l=0.13u ng=4
.ends cp
.subckt ref_buf vdd vss in
+ out
XMN1 mid in vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMN2 out mid vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMP2 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
Cw_mid mid vss 1f
.ends ref_buf
