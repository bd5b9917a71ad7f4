* pfd: the Coquel phase-frequency detector. Tri-state, on rising edges of ref and fb,
* with a NAND reset: rst = NAND(NAND(cu, cd), rstb) (cu, cd: b inverted, in step with up
* and dn), so rst is high when both outputs are high or while rstb is low.
* Ports: vdd vss ref fb rstb up upb dn dnb
* Each side is a dynamic edge-triggered cell: the precharge node a (XMP1, XMP2) is high
* while the input is low and reset is off; a rising input edge then pulls b low through
* XMN2-XMN3 and the output stage raises up (or dn). rst pulls a low, b returns high and the
* output falls; a stays low until the input falls again, so a cell fires only on a new
* rising edge (a reset that ends while the input is high leaves no stale pulse). A weak
* always-on pull-up (XMK) holds b high between edges, so b has one DC state.
* Dead zone: the reset loop (NAND, NAND, clearing of a and b, output stage) is the delay
* in the reset path: it holds both outputs high for ~250 ps at tt (~180 ps fast, ~350 ps
* slow; tb_pfd) at zero phase error, long enough for the pump's switches to turn fully on.
* rstb low holds rst high: up = dn = 0, upb = dnb = 1, whatever ref and fb do; on release
* each side waits for its next rising edge.
* Outputs: upb = b through two inverters (c, then XMI2), up = b through an always-on
* transmission gate and an inverter (XMI3, the same size as XMI2): each output has a driver
* of its own, so up and upb (dn and dnb) have like edges into the pump's like gate loads
* (~20 um of gate on each of the four). Both sides are built alike, so ref -> up and
* fb -> dn match, and the pfd and pump together lock within ~5 ps of zero phase error
* (tb_cp_offset).
.subckt pfd vdd vss ref fb rstb up upb dn dnb

* up side (ref)
XMP1U xu ref vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ precharge of au while ref is low
XMP2U au rst xu vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ no precharge during reset
XMN1U au rst vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u    $ reset clears au; sized for a short reset loop
XMP3U bu au vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u    $ pulls bu high once au is cleared
XMN2U bu ref yu vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ evaluate on the ref edge; 4 um: a fast fall of bu, so the edge cell adds little delay spread
XMN3U yu au vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ only while au is precharged; 4 um as XMN2U
XMKU bu vss vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ weak pull-up: holds bu high between edges and gives it one DC state
XMI1PU cu bu vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u    $ cu = NOT bu: drives upb's inverter and the reset NAND only, so half the old size
XMI1NU cu bu vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u    $ its pull-down, half the pMOS
XMI2PU upb cu vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u    $ upb driver: ~20 um of the pump's gate drivers
XMI2NU upb cu vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u    $ its pull-down
XMTPU eu vss bu vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ always-on gate bu -> eu: one stage of delay, like XMI1PU, without inverting
XMI3PU up eu vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u    $ up driver, the same size as upb's: up and upb edges alike into like loads
XMTNU eu vdd bu vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ nMOS half of that gate
XMI3NU up eu vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u    $ its pull-down

* dn side (fb), built like the up side
XMP1D xd fb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ precharge of ad while fb is low
XMP2D ad rst xd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ no precharge during reset
XMN1D ad rst vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u    $ reset clears ad
XMP3D bd ad vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u    $ pulls bd high once ad is cleared
XMN2D bd fb yd vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ evaluate on the fb edge; 4 um as XMN2U
XMN3D yd ad vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ only while ad is precharged; 4 um
XMKD bd vss vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ weak pull-up on bd
XMI1PD cd bd vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u    $ cd = NOT bd, as XMI1PU
XMI1ND cd bd vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u    $ as XMI1NU
XMI2PD dnb cd vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u    $ dnb driver, as XMI2PU
XMI2ND dnb cd vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u    $ as XMI2NU
XMTPD ed vss bd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ always-on gate bd -> ed, as XMTPU
XMI3PD dn ed vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u    $ dn driver, as XMI3PU
XMTND ed vdd bd vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ as XMTNU
XMI3ND dn ed vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u    $ as XMI3NU

* reset: x = NAND(cu, cd) is low when both outputs are high; rst = NAND(x, rstb)
XMA1 x cu vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ NAND of the two output nodes
XMA2 x cd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ NAND input from cd
XMA3 x cu xa vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ series pull-down, 2 x the pull-ups
XMA4 xa cd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ series pull-down from cd
XMB1 rst x vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ NAND with rstb: drives the four reset gates
XMB2 rst rstb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ rstb low: rst high (both sides held in reset)
XMB3 rst x xb vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ series pull-down
XMB4 xb rstb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ series pull-down from rstb

* wire estimates
Cw_rst rst vss 3f        $ wire estimate: reset to both sides, ~25 um
Cw_up up vss 2f          $ wire estimate: output stage to the pin
Cw_upb upb vss 2f        $ wire estimate
Cw_dn dn vss 2f          $ wire estimate
Cw_dnb dnb vss 2f        $ wire estimate
.ends pfd
